* two-level cell for the stress measures, with a resistive stand-in for the kit device
.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1
r_gate g s 1meg
r_channel d s 1meg
.ends

.subckt inner x y vss
XM3 x y vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends

.subckt cell a b c vss
XM1 a b c vss sg13_lv_nmos w=1u l=0.13u ng=1
XM2 c a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xdeep b middle vss inner
r_middle middle vss 1k
.ends
