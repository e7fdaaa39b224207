* lo6g tank at mid-code, pair held off, with the buffer and prescaler inputs on the secondary
.param code=32
.include ../spice/lo6g.spice
.include mixer_lo.spice

.func bit(n) {floor(code/2**n) - 2*floor(code/2**(n+1))}

vsupply vdd 0 {vdd}
iref vdd iref 100u
rref vdd iref 1meg
ven en 0 {vdd}
vc0 c0 0 {vdd*bit(0)}
vc1 c1 0 {vdd*bit(1)}
vc2 c2 0 {vdd*bit(2)}
vc3 c3 0 {vdd*bit(3)}
vc4 c4 0 {vdd*bit(4)}
vc5 c5 0 {vdd*bit(5)}

* the pair's tail is held off, so its negative resistance stays out of the peaks
vtail_off tail_off 0 0
xbias iref en vbt vbn vcm vdd 0 lo_bias
xcore dp dn gp gn tail_off vcm c0 c1 c2 c3 c4 c5 vdd 0 lo_core
xbuffer gp gn lop lon vbn vdd 0 lo_buffer
xprescaler gp gn vbn vcm div_out vdd 0 lo_prescaler
xmixer lop lon vdd 0 mixer_lo
.end
