* lo6g swing and device stress once settled, started enabled with a kick
.param code=32
.include lo6g_drive.spice
.param enabled_at_start=1 kick=1m
.include ../build/stress/lo6g_settled.spice

* No frequency is read here, so a 2 ps step serves. The stress peaks are read from 8 ns on, so the
* kick itself is left out; the rows from enable stay on the lo and swing benches.
.option method=trap
.tran 2p 16n 0 2p

.meas tran amp_early max par('v(xdut.dp)-v(xdut.dn)') from=10n to=12n
.meas tran amp_v max par('v(xdut.dp)-v(xdut.dn)') from=14n to=16n
.meas tran amp_settle_pct param='100*abs(amp_v-amp_early)/amp_v'
.end
