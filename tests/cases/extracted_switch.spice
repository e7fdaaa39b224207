* a switch of three fingers in alternating orientation, as Magic extracts a drawn one
.subckt unit gp gn c vss
X0 plate_p c plate_n vss sg13_lv_nmos ad=0.5p pd=3u as=0.9p ps=6u w=3.75u l=0.13u pre_layout=0
X1 plate_n c plate_p vss sg13_lv_nmos ad=0.4p pd=2.5u as=0.5p ps=3u w=3.75u l=0.13u pre_layout=0
X2 plate_p c plate_n vss sg13_lv_nmos ad=0.6p pd=3.5u as=0.4p ps=2.5u w=3.75u l=0.13u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=3.75u l=0.13u pre_layout=0
X4 gp plate_p cap_cmim l=3.16u w=3.16u
X5 gn plate_n cap_cmim l=3.16u w=3.16u
X6 vss vss cap_cmim l=3.16u w=3.16u
X7 vss vss vss rhigh l=40u w=0.5u
X8 plate_p c plate_n vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=3.75u l=0.5u pre_layout=0
C0 plate_p plate_n 7.3e-16
C1 plate_p vss 5.55e-16
Rfloat0 plate_n 0 1e15
.ends unit
