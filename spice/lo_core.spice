* lo_core: pair, transformer and trim bank
.include lo_xfmr.spice

.subckt lo_core dp dn gp gn vbt vcm c0 c1 c2 c3 c4 c5 vdd vss
xpair dp dn gp gn vbt c0 c1 c2 c3 c4 c5 vss lo_pair
xtransformer dp dn vdd gp gn vdd vss lo_xfmr
xbank gp gn c0 c1 c2 c3 c4 c5 vcm vdd vss lo_trim_bank

.ends lo_core
