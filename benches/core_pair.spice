* lo_pair's tail from lo_bias's vbt, drains held at vdd, gates at vdd as the centre tap sets them
.param code=0
.include ../build/xschem/lo_bias.spice

.func bit(n) {floor(code/2**n) - 2*floor(code/2**(n+1))}

vsupply vdd 0 {vdd}
iref vdd iref 100u
rref vdd iref 1meg
ven en 0 {vdd}
xbias iref en vbt vbn vcm vdd 0 lo_bias

vdp vdd dp 0
vdn vdd dn 0

vc0 c0 0 {vdd*bit(0)}
vc1 c1 0 {vdd*bit(1)}
vc2 c2 0 {vdd*bit(2)}
vc3 c3 0 {vdd*bit(3)}
vc4 c4 0 {vdd*bit(4)}
vc5 c5 0 {vdd*bit(5)}
xpair dp dn vdd vdd vbt c0 c1 c2 c3 c4 c5 0 lo_pair

.control
op
let tail_ma = 1e3 * (i(vdp) + i(vdn))
print tail_ma
.endc
.end
