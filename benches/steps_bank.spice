* lo_trim_bank through its feed, small signal, for the steps bench
.param code=0
.include ../spice/lo_feed.spice
.include ../build/wiring/bank_feed.spice
.param wiring_scale=1

.func bit(n) {floor(code/2**n) - 2*floor(code/2**(n+1))}

vsupply vdd 0 {vdd}
iref vdd iref 100u
rref vdd iref 1meg
ven en 0 {vdd}
xbias iref en vbt vbn vcm vdd 0 lo_bias

* top plates at vdd through the windings, here 1 Gohm
rgp gp vdd 1g
rgn gn vdd 1g
itest gn gp dc 0 ac 1

vc0 c0 0 {vdd*bit(0)}
vc1 c1 0 {vdd*bit(1)}
vc2 c2 0 {vdd*bit(2)}
vc3 c3 0 {vdd*bit(3)}
vc4 c4 0 {vdd*bit(4)}
vc5 c5 0 {vdd*bit(5)}
* the feed's series inductance and resistance a side, as lo_core has them
xfeed gp gn bank_gp bank_gn lo_feed l={wiring_scale*bank_feed_l} r={bank_feed_r}
xbank bank_gp bank_gn c0 c1 c2 c3 c4 c5 vcm vdd 0 lo_trim_bank
.end
