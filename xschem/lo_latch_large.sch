v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=dp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=ckp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=ckn}
C {opin.sym} -300 -400 0 0 {name=p5 lab=qp}
C {opin.sym} -300 -360 0 0 {name=p6 lab=qn}
C {ipin.sym} -400 -240 0 0 {name=p7 lab=vtail}
C {iopin.sym} -300 -320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1 w=2e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=qp}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=R2 w=2e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -430 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 400 -370 0 0 {name=l4 lab=qn}
T {about 1.07 kohm, 0.55 V swing
sets the hold gain with the hold pair} 60 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=qn}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=dp}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=track}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=qp}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=dn}
C {lab_pin.sym} 220 -170 0 0 {name=l11 lab=track}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=vss}
T {sense pair, light load on the previous latch} 0 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M3 l=0.13u w=8.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l13 lab=qn}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=qp}
C {lab_pin.sym} 420 -170 0 0 {name=l15 lab=hold}
C {lab_pin.sym} 420 -200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M4 l=0.13u w=8.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l17 lab=qp}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=qn}
C {lab_pin.sym} 620 -170 0 0 {name=l19 lab=hold}
C {lab_pin.sym} 620 -200 0 0 {name=l20 lab=vss}
T {hold pair, gain above 1 on half the tail
so a held state survives the clock crossing.
8.5 um: at 8 um the stage stops dividing near 5.2 GHz
at ff and 1.08 V, at 9 um near 7.3 GHz at slow_hot} 440 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M5 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l21 lab=track}
C {lab_pin.sym} 80 0 0 0 {name=l22 lab=ckp}
C {lab_pin.sym} 120 30 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 120 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M6 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l25 lab=hold}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=ckn}
C {lab_pin.sym} 520 30 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 520 0 0 0 {name=l28 lab=vss}
T {clock pair, switch on a large clock} 160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M7 l=0.26u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=vtail}
C {lab_pin.sym} 320 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l32 lab=vss}
T {20 units at a quarter of the unit current, 500 uA} 360 240 0 0 0.2 0.2 {}
