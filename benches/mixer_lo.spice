* mixer LO port load

.subckt mixer_lo lop lon vdd vss

* switch quad
XMswitch1 rfp lop ifp vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1
XMswitch2 rfp lon ifn vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1
XMswitch3 rfn lon ifp vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1
XMswitch4 rfn lop ifn vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1

* bench load: ideal RF source, IF termination and DC level
* The switch channels sit 0.7 V below vdd, so the LO common mode
* (about vdd - 0.3 V) lies near their threshold.
Vlevel vdd level 0.7
Rrfp rfp level 50
Rrfn rfn level 50
Rifp ifp level 500
Rifn ifn level 500

* LO routing estimate, with the gates about 30 fF a side
Clop lop vss 18f
Clon lon vss 18f

.ends
