v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -400 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=vbn}
C {iopin.sym} -300 -360 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -320 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.26u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=mirror}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=stage}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M2 l=0.26u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=mirror}
C {lab_pin.sym} 320 -170 0 0 {name=l7 lab=mirror}
C {lab_pin.sym} 320 -200 0 0 {name=l8 lab=vdd}
T {mirror load, lifts stage close to vdd} 60 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=stage}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=mirror}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
T {input pair, switches fully on 0.5 V differential} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 200 0 0 {name=M5 l=0.26u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 170 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 130 200 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 170 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 170 200 0 0 {name=l20 lab=vss}
T {3 tail units, 300 uA} 210 240 0 0 0.2 0.2 {}
T {Stage falls to near vss because the tail
starves once the mirror turns off, so a
plain inverter can follow it.} 420 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=stage}
C {lab_pin.sym} 620 -170 0 0 {name=l23 lab=buffer}
C {lab_pin.sym} 620 -200 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=buffer}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=stage}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vss}
T {small first inverter} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l30 lab=buffer}
C {lab_pin.sym} 820 -170 0 0 {name=l31 lab=out}
C {lab_pin.sym} 820 -200 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l33 lab=out}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=buffer}
C {lab_pin.sym} 820 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=vss}
T {output inverter, drives the counter input} 860 50 0 0 0.2 0.2 {}
