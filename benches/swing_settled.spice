* lo6g swing and device stress once settled, started enabled with a kick
.param code=32
.include lo6g_drive.spice
.param enabled_at_start=1 kick=1m

* No frequency is read here, so a 2 ps step serves. The stress peaks are read from 8 ns on, so the
* kick itself is left out; the rows from enable stay on the lo and swing benches.
.option method=trap
.tran 2p 16n 0 2p

.control
.include ../build/stress/lo6g_settled_save.spice
* the windings' ends, which the feed's series inductance sets apart from the pair's drains
save v(xdut.dp) v(xdut.dn)
run
.include ../build/stress/lo6g_settled.spice
let difference = v(xdut.dp) - v(xdut.dn)
meas tran amp_early max difference from=10n to=12n
meas tran amp_v max difference from=14n to=16n
let amp_settle_pct = 100 * abs(amp_v - amp_early) / amp_v
print amp_v amp_settle_pct
.endc
.end
