* lo6g: the macro
.include lo_core.spice
.include lo_prescaler.spice

.subckt lo6g vdd vss iref en c0 c1 c2 c3 c4 c5 lop lon div_out
xbias iref en vbt vbn vcm vdd vss lo_bias
xcore dp dn gp gn vbt vcm c0 c1 c2 c3 c4 c5 vdd vss lo_core
xbuffer gp gn lop lon vbn vdd vss lo_buffer
xprescaler gp gn vbn vcm div_out vdd vss lo_prescaler

* wiring estimates, secondary taps and outputs
xwire_buffer_p gp vss cparasitic c=10f
xwire_buffer_n gn vss cparasitic c=10f
xwire_lop lop vss cparasitic c=15f
xwire_lon lon vss cparasitic c=15f
xwire_vbt vbt vss cparasitic c=20f
* div_out's only wire estimate, the route from the prescaler to the pin
xwire_div_out div_out vss cparasitic c=5f
.ends lo6g
