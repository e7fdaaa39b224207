v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=dp}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=gp}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=gn}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=vbt}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=c0}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=c1}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=c2}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=c3}
C {ipin.sym} -400 -120 0 0 {name=p10 lab=c4}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=c5}
C {iopin.sym} -400 -80 0 0 {name=p12 lab=vss}
T {cross-coupled pair} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=dp}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=gn}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M2 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l5 lab=dn}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=gp}
C {lab_pin.sym} 320 -270 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 -300 0 0 {name=l8 lab=vss}
T {wide enough that the tail keeps 0.35 V at slow_hot, 1.08 V} 0 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=C1 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l9 lab=dp}
C {lab_pin.sym} 600 -270 0 0 {name=l10 lab=dn}
T {fixed primary MIM, sets X = LsCs/LpCp near 3} 620 -260 0 0 0.2 0.2 {}
T {tail legs, 100 uA units copied from vbt} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.5u w=220u ng=44 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=vbt}
C {lab_pin.sym} 20 30 0 0 {name=l13 lab=base_source}
C {lab_pin.sym} 20 0 0 0 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=R1 w=22e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 120 0 0 {name=l15 lab=base_source}
C {lab_pin.sym} 0 180 0 0 {name=l16 lab=vss}
T {base leg, 22 units, sets the swing at code 0} 40 -60 0 0 0.2 0.2 {}
T {switch above each leg, so its drop costs headroom, not current} 340 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 280 -100 0 0 {name=l18 lab=c0}
C {lab_pin.sym} 320 -70 0 0 {name=l19 lab=leg0_drain}
C {lab_pin.sym} 320 -100 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M5 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l21 lab=leg0_drain}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=vbt}
C {lab_pin.sym} 320 30 0 0 {name=l23 lab=leg0_source}
C {lab_pin.sym} 320 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 300 150 0 0 {name=R2 w=0.5e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 120 0 0 {name=l25 lab=leg0_source}
C {lab_pin.sym} 300 180 0 0 {name=l26 lab=vss}
T {code[0] leg, a quarter unit} 340 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 580 -100 0 0 {name=l28 lab=c1}
C {lab_pin.sym} 620 -70 0 0 {name=l29 lab=leg1_drain}
C {lab_pin.sym} 620 -100 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M7 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l31 lab=leg1_drain}
C {lab_pin.sym} 580 0 0 0 {name=l32 lab=vbt}
C {lab_pin.sym} 620 30 0 0 {name=l33 lab=leg1_source}
C {lab_pin.sym} 620 0 0 0 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 600 150 0 0 {name=R3 w=0.5e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 120 0 0 {name=l35 lab=leg1_source}
C {lab_pin.sym} 600 180 0 0 {name=l36 lab=vss}
T {code[1] leg, half a unit} 640 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=M8 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 880 -100 0 0 {name=l38 lab=c2}
C {lab_pin.sym} 920 -70 0 0 {name=l39 lab=leg2_drain}
C {lab_pin.sym} 920 -100 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M9 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l41 lab=leg2_drain}
C {lab_pin.sym} 880 0 0 0 {name=l42 lab=vbt}
C {lab_pin.sym} 920 30 0 0 {name=l43 lab=leg2_source}
C {lab_pin.sym} 920 0 0 0 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 900 150 0 0 {name=R4 w=1e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 120 0 0 {name=l45 lab=leg2_source}
C {lab_pin.sym} 900 180 0 0 {name=l46 lab=vss}
T {code[2] leg, 1 unit} 940 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M10 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 1180 -100 0 0 {name=l48 lab=c3}
C {lab_pin.sym} 1220 -70 0 0 {name=l49 lab=leg3_drain}
C {lab_pin.sym} 1220 -100 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M11 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l51 lab=leg3_drain}
C {lab_pin.sym} 1180 0 0 0 {name=l52 lab=vbt}
C {lab_pin.sym} 1220 30 0 0 {name=l53 lab=leg3_source}
C {lab_pin.sym} 1220 0 0 0 {name=l54 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 150 0 0 {name=R5 w=2e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 120 0 0 {name=l55 lab=leg3_source}
C {lab_pin.sym} 1200 180 0 0 {name=l56 lab=vss}
T {code[3] leg, 2 units} 1240 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=M12 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l57 lab=tail}
C {lab_pin.sym} 1480 -100 0 0 {name=l58 lab=c4}
C {lab_pin.sym} 1520 -70 0 0 {name=l59 lab=leg4_drain}
C {lab_pin.sym} 1520 -100 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M13 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l61 lab=leg4_drain}
C {lab_pin.sym} 1480 0 0 0 {name=l62 lab=vbt}
C {lab_pin.sym} 1520 30 0 0 {name=l63 lab=leg4_source}
C {lab_pin.sym} 1520 0 0 0 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 150 0 0 {name=R6 w=4e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 120 0 0 {name=l65 lab=leg4_source}
C {lab_pin.sym} 1500 180 0 0 {name=l66 lab=vss}
T {code[4] leg, 4 units} 1540 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=M14 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l67 lab=tail}
C {lab_pin.sym} 1780 -100 0 0 {name=l68 lab=c5}
C {lab_pin.sym} 1820 -70 0 0 {name=l69 lab=leg5_drain}
C {lab_pin.sym} 1820 -100 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M15 l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l71 lab=leg5_drain}
C {lab_pin.sym} 1780 0 0 0 {name=l72 lab=vbt}
C {lab_pin.sym} 1820 30 0 0 {name=l73 lab=leg5_source}
C {lab_pin.sym} 1820 0 0 0 {name=l74 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 150 0 0 {name=R7 w=8e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 120 0 0 {name=l75 lab=leg5_source}
C {lab_pin.sym} 1800 180 0 0 {name=l76 lab=vss}
T {code[5] leg, 8 units} 1840 -40 0 0 0.2 0.2 {}
T {a unit is w 10u l 0.5u over 0.97 kohm, as in lo_bias; the quarter leg keeps the unit's current density} 0 230 0 0 0.2 0.2 {}
T {25 uA a code, so the swing stays flat while the tank resistance falls with the code} 0 250 0 0 0.2 0.2 {}
