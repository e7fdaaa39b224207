* lo_core: pair, transformer and trim bank
.include lo_xfmr.spice
.include lo_feed.spice
* Series inductance and resistance a side of the bank's and the pair's wiring, which capacitance
* extraction cannot see, written by the build from python/lo6g/inductance.py on the drawn cells.
.include ../build/wiring/bank_feed.spice
.include ../build/wiring/pair_feed.spice
* wiring_scale multiplies the estimated inductance, for the run that doubles it (make inductance-doubled)
.param wiring_scale=1

.subckt lo_core dp dn gp gn vbt vcm c0 c1 c2 c3 c4 c5 vdd vss
xpair pair_dp pair_dn gp gn vbt c0 c1 c2 c3 c4 c5 vss lo_pair
xtransformer dp dn vdd gp gn vdd vss lo_xfmr
xbank bank_gp bank_gn c0 c1 c2 c3 c4 c5 vcm vdd vss lo_trim_bank

* primary to the pair's drain exits, secondary to the bank's pins
xpair_feed dp dn pair_dp pair_dn lo_feed l={wiring_scale*pair_feed_l} r={pair_feed_r}
xbank_feed gp gn bank_gp bank_gn lo_feed l={wiring_scale*bank_feed_l} r={bank_feed_r}
.ends lo_core
