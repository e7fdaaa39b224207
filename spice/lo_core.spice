* lo_core: pair, transformer and trim bank
.include lo_xfmr.spice

.subckt lo_core dp dn gp gn vbt vcm c0 c1 c2 c3 c4 c5 vdd vss
xpair dp dn gp gn vbt c0 c1 c2 c3 c4 c5 vss lo_pair
xtransformer dp dn vdd gp gn vdd vss lo_xfmr
xbank gp gn c0 c1 c2 c3 c4 c5 vcm vdd vss lo_trim_bank

* wiring estimates, transformer ports to the pair and bank
xwire_dp dp vss cparasitic c=8f
xwire_dn dn vss cparasitic c=8f
xwire_gp gp vss cparasitic c=12f
xwire_gn gn vss cparasitic c=12f
.ends lo_core
