* lo6g swing and device stress from enable, with the mixer model and the trim counter's input as loads
.param code=32
.include lo6g_drive.spice
.include ../build/stress/lo6g.spice

* No frequency is read here, so a 2 ps step serves; the trapezoidal rule keeps the swing of an
* LC tank, while its frequency error would matter.
.option method=trap
.tran 2p 46n 0 2p

.meas tran amp_early max par('v(xdut.dp)-v(xdut.dn)') from=34n to=37n
.meas tran amp_v max par('v(xdut.dp)-v(xdut.dn)') from=42n to=45n
.meas tran amp_settle_pct param='100*abs(amp_v-amp_early)/amp_v'
.meas tran mixer_swing_v max par('v(lop)-v(lon)') from=42n to=45n
.end
