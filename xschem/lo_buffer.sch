v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -500 -560 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -600 0 0 {name=p3 lab=lop}
C {opin.sym} -400 -560 0 0 {name=p4 lab=lon}
C {ipin.sym} -500 -520 0 0 {name=p5 lab=vbn}
C {iopin.sym} -300 -600 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -560 0 0 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 -200 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -230 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -300 -170 0 0 {name=l2 lab=gatep}
C {sg13g2_pr/cap_cmim.sym} -300 200 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 170 0 0 {name=l3 lab=inn}
C {lab_pin.sym} -300 230 0 0 {name=l4 lab=gaten}
T {about 97 fF. With the gate it puts
about 29 fF on each side of the
secondary and passes 0.7 of its swing.} -280 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -200 0 0 {name=R1 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -230 0 0 {name=l5 lab=gatep}
C {lab_pin.sym} -100 -170 0 0 {name=l6 lab=gate_bias}
C {sg13g2_pr/rppd.sym} -100 200 0 0 {name=R2 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 170 0 0 {name=l7 lab=gaten}
C {lab_pin.sym} -100 230 0 0 {name=l8 lab=gate_bias}
T {gate bias, about 10 kohm} -80 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 -400 0 0 {name=R3 w=4e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -430 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 220 -370 0 0 {name=l10 lab=lon}
C {sg13g2_pr/rppd.sym} 520 -400 0 0 {name=R4 w=4e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -430 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 -370 0 0 {name=l12 lab=lop}
T {loads, about 370 ohm; the swing is
the tail current times the load} 540 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M1 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l13 lab=lon}
C {lab_pin.sym} 180 -200 0 0 {name=l14 lab=gatep}
C {lab_pin.sym} 220 -170 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 220 -200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=M2 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l17 lab=lop}
C {lab_pin.sym} 480 -200 0 0 {name=l18 lab=gaten}
C {lab_pin.sym} 520 -170 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 520 -200 0 0 {name=l20 lab=vss}
T {input pair. Narrower starves the tail,
wider loads the secondary.} 540 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 0 0 0 {name=M3 l=0.5u w=1000u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -30 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 330 0 0 0 {name=l22 lab=tail_bias}
C {lab_pin.sym} 370 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 370 0 0 0 {name=l24 lab=vss}
T {100 tail units at a quarter of the unit
current, 2.5 mA. Their saturation voltage
is lower than that of 25 units on vbn,
which the stack left in triode at slow_hot.} 390 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 400 0 0 {name=M4 l=0.26u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 370 0 0 {name=l46 lab=mirror}
C {lab_pin.sym} 630 400 0 0 {name=l47 lab=vbn}
C {lab_pin.sym} 670 430 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 670 400 0 0 {name=l49 lab=vss}
T {one unit on vbn, 100 uA} 690 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 100 0 0 {name=M5 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 70 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 630 100 0 0 {name=l51 lab=mirror}
C {lab_pin.sym} 670 130 0 0 {name=l52 lab=mirror}
C {lab_pin.sym} 670 100 0 0 {name=l53 lab=vdd}
T {wide, so the unit's drain stays
above 0.4 V at slow corners} 690 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 100 0 0 {name=M6 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 70 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 930 100 0 0 {name=l55 lab=mirror}
C {lab_pin.sym} 970 130 0 0 {name=l56 lab=tail_bias}
C {lab_pin.sym} 970 100 0 0 {name=l57 lab=vdd}
T {twice the diode, 200 uA, so the tail
gates charge within 5 ns of vbn} 990 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 400 0 0 {name=M7 l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 370 0 0 {name=l58 lab=tail_bias}
C {lab_pin.sym} 930 400 0 0 {name=l59 lab=tail_bias}
C {lab_pin.sym} 970 430 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 970 400 0 0 {name=l61 lab=vss}
T {eight units as the diode} 990 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 400 0 0 {name=C4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 370 0 0 {name=l62 lab=tail_bias}
C {lab_pin.sym} 1250 430 0 0 {name=l63 lab=vss}
T {decoupling} 1270 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -700 0 0 {name=M8 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -730 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} -120 -700 0 0 {name=l41 lab=mirror}
C {lab_pin.sym} -80 -670 0 0 {name=l42 lab=gate_bias}
C {lab_pin.sym} -80 -700 0 0 {name=l43 lab=vdd}
T {equal to the diode, 100 uA} -60 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -500 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -530 0 0 {name=l44 lab=gate_bias}
C {lab_pin.sym} -120 -500 0 0 {name=l45 lab=gate_bias}
C {lab_pin.sym} -80 -470 0 0 {name=l46 lab=replica_source}
C {lab_pin.sym} -80 -500 0 0 {name=l47 lab=vss}
T {replica of an input device at
the pair's current density} -60 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 -380 0 0 {name=R5 w=0.5e-6 l=4.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 -410 0 0 {name=l66 lab=replica_source}
C {lab_pin.sym} -80 -350 0 0 {name=l67 lab=vss}
T {about 2.5 kohm, puts the tail near 0.2 V} -60 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 -700 0 0 {name=R6 w=0.5e-6 l=18e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -730 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 100 -670 0 0 {name=l69 lab=gate_bias}
T {about 50 kohm. It holds the gates near 0.5 V
while disabled, so they do not start from vss
under the secondary's swing.} 120 -710 0 0 0.2 0.2 {}
T {Input common mode one replica gate-source voltage above the tail's headroom.
A divider from vdd left the tail in triode at slow corners and put the gates
highest at fast_cold, where the gate-bulk voltage is worst.} -700 -900 0 0 0.2 0.2 {}
