* lo6g from enable, with the mixer model and the trim counter's input as loads
.param code=32
.include lo6g_drive.spice

* The second run starts near the settled swing, as the steps bench does. Its tail node starts at
* about its running level, so vbt is not pulled by the step that the tail takes as the swing grows.
* In the first run the node is released at time zero, 1 ns before enable.
.ic v(xdut.xcore.xpair.tail)={0.486*vdd}

.csparam supply={vdd}
.option method=trap
.tran 2p 44n 0 2p

* The run from enable reads stress and division. A 2 ps step samples each peak within 0.1 % and
* leaves the ratio of the two periods exact. Frequency, swing and current come from a second run at
* 0.8 ps, where the trapezoidal rule's phase error stays below 1 MHz (step_halving).
.control
.include ../build/stress/lo6g_save.spice
save v(xdut.dp) v(xdut.dn) v(lop) v(lon) v(div_out) i(vsupply)
run
.include ../build/stress/lo6g.spice
let difference = v(xdut.dp) - v(xdut.dn)
let half = supply / 2
* Division is read from 28 ns on. Before that the divider's output edges still move against the
* tank's by up to 0.4 % of a period, while its bias and the swing settle.
meas tran divider_start when v(div_out)=$&half rise=1 from=28n
meas tran divider_stop when v(div_out)=$&half rise=5 from=28n
meas tran tank_start when difference=0 rise=1 from=$&divider_start
meas tran tank_stop when difference=0 rise=65 from=$&divider_start
let div_ratio = ((divider_stop - divider_start) / 4) / ((tank_stop - tank_start) / 64)
print div_ratio

alterparam enabled_at_start=1
alterparam kick=14m
reset
* 11 ns, so that 20 cycles from 6.5 ns fit down to 4.7 GHz; 10.5 ns left 5.2 GHz at the edge
tran 0.8p 11n 0 0.8p
let difference = v(xdut.dp) - v(xdut.dn)
meas tran cycle_start when difference=0 rise=1 from=6.5n
meas tran cycle_stop when difference=0 rise=21 from=6.5n
let f_ghz = 20 / (cycle_stop - cycle_start) / 1e9
meas tran amp_early max difference from=6.5n to=7n
meas tran amp_v max difference from=10n to=10.5n
let amp_settle_pct = 100 * abs(amp_v - amp_early) / amp_v
let mixer = v(lop) - v(lon)
meas tran mixer_swing_v max mixer from=10n to=10.5n
meas tran supply_current avg i(vsupply) from=6.5n to=10.5n
let idd_ma = -1000 * supply_current
print f_ghz amp_v amp_settle_pct mixer_swing_v idd_ma
.endc
.end
