v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -600 0 0 {name=p1 lab=iref}
C {ipin.sym} -500 -560 0 0 {name=p2 lab=en}
C {opin.sym} -400 -600 0 0 {name=p3 lab=vbt}
C {opin.sym} -400 -560 0 0 {name=p4 lab=vbn}
C {opin.sym} -400 -520 0 0 {name=p5 lab=vcm}
C {iopin.sym} -300 -600 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -560 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -320 -200 0 0 {name=l2 lab=en}
C {lab_pin.sym} -280 -170 0 0 {name=l3 lab=enb}
C {lab_pin.sym} -280 -200 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} -320 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} -280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -280 0 0 0 {name=l8 lab=vss}
T {enable inverter} -260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=reference_source}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
T {pair-tail unit, defines vbt} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 200 0 0 {name=R1 w=1e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=reference_source}
C {lab_pin.sym} 20 230 0 0 {name=l14 lab=vss}
T {unit degeneration, about 970 ohm} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=R2 w=1e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -230 0 0 {name=l15 lab=iref}
C {lab_pin.sym} 300 -170 0 0 {name=l16 lab=vbt}
T {vbt filter, about 520 ohm
into 1.5 pF of tail gates} 320 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l17 lab=iref}
C {lab_pin.sym} 300 30 0 0 {name=l18 lab=vss}
T {about 150 fF. It sits on the reference
side, where it shorts the 12 GHz ripple
that the tail gates send back through
the filter resistor. A larger value or
resistor misses the 15 ns settling,
since only iref charges vbt.} 320 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 580 0 0 0 {name=l20 lab=iref}
C {lab_pin.sym} 620 30 0 0 {name=l21 lab=copy_source}
C {lab_pin.sym} 620 0 0 0 {name=l22 lab=vss}
T {half unit, 50 uA copy} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 200 0 0 {name=R3 w=1e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 170 0 0 {name=l23 lab=copy_source}
C {lab_pin.sym} 620 230 0 0 {name=l24 lab=copy_middle}
C {sg13g2_pr/rppd.sym} 620 400 0 0 {name=R4 w=1e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 370 0 0 {name=l25 lab=copy_middle}
C {lab_pin.sym} 620 430 0 0 {name=l26 lab=vss}
T {two unit resistors, twice the
degeneration for half the current} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M5 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l28 lab=vbp}
C {lab_pin.sym} 620 -370 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 620 -400 0 0 {name=l30 lab=vdd}
T {mirror diode, wide for headroom
at 1.08 V, long for matching} 640 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=M6 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 880 -400 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 920 -370 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} 920 -400 0 0 {name=l34 lab=vdd}
T {twice the diode, 100 uA} 940 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M7 l=0.26u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l35 lab=vbn}
C {lab_pin.sym} 880 0 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 920 30 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l38 lab=vss}
T {CML tail unit, defines vbn} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 1200 30 0 0 {name=l40 lab=vss}
T {vbn decoupling, about 1 pF} 1220 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l41 lab=iref}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 20 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=vss}
T {takes iref while disabled} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l45 lab=vbt}
C {lab_pin.sym} 280 400 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 320 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l48 lab=vss}
T {vbt off} 340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l49 lab=vbn}
C {lab_pin.sym} 880 400 0 0 {name=l50 lab=enb}
C {lab_pin.sym} 920 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l52 lab=vss}
T {vbn off} 940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l54 lab=en}
C {lab_pin.sym} 320 -370 0 0 {name=l55 lab=vbp}
C {lab_pin.sym} 320 -400 0 0 {name=l56 lab=vdd}
T {mirror off} 340 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -400 0 0 {name=R5 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -430 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1500 -370 0 0 {name=l58 lab=vcm}
T {about 25 kohm, 20 uA at typical} 1520 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=M12 l=3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l59 lab=vcm}
C {lab_pin.sym} 1460 0 0 0 {name=l60 lab=vcm}
C {lab_pin.sym} 1500 30 0 0 {name=l61 lab=vcm_source}
C {lab_pin.sym} 1500 0 0 0 {name=l62 lab=vss}
T {long diode near its zero-temperature
current density, about 35 uA} 1520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=R6 w=0.5e-6 l=3.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 0 {name=l65 lab=vcm_source}
C {lab_pin.sym} 1500 230 0 0 {name=l66 lab=vss}
T {about 2 kohm. The resistor current from vdd
rises at low sheet resistance and the drop here
with it, which offsets the fast devices' lower
threshold at the corners where both come together.} 1520 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M13 l=1u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l68 lab=vbp}
C {lab_pin.sym} 1220 -370 0 0 {name=l69 lab=vcm}
C {lab_pin.sym} 1220 -400 0 0 {name=l70 lab=vdd}
T {15 uA from the reference, so vcm follows
the supply less. Off while disabled, when
the resistor alone holds the plates near 0.6 V.} 1240 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l63 lab=vcm}
C {lab_pin.sym} 1800 30 0 0 {name=l64 lab=vss}
T {vcm decoupling, about 0.6 pF} 1820 -10 0 0 0.2 0.2 {}
