* lo6g less the prescaler after its first stage, enabled from the start, for frequency-only runs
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

xbias iref en vbt vbn vcm vdd 0 lo_bias
xcore dp dn gp gn vbt vcm c0 c1 c2 c3 c4 c5 vdd 0 lo_core
xbuffer gp gn lop lon vbn vdd 0 lo_buffer
xprescaler gp gn stage1p stage1n vbn vcm vdd 0 lo_prescaler_input
xmixer lop lon vdd 0 mixer_lo

* wiring estimates as in lo6g
xwire_buffer_p gp 0 cparasitic c=10f
xwire_buffer_n gn 0 cparasitic c=10f
xwire_lop lop 0 cparasitic c=15f
xwire_lon lon 0 cparasitic c=15f
xwire_vbt vbt 0 cparasitic c=20f
xwire_stage1p stage1p 0 cparasitic c=3f
xwire_stage1n stage1n 0 cparasitic c=3f

* kick near the settled swing
ikick dn dp pwl(0 0 0.1n 0 0.15n 1m 0.2n 0)
