* lo6g while a search steps the code: 32, 48, 40, 44
.param code=32
.include lo6g_drive.spice
.param enabled_at_start=1 kick=1m
.param code_second=48 code_third=40 code_fourth=44 step_time=8n

* A bit that turns off lifts its bottom plates from vss to vcm through the rhigh resistors, and
* until they arrive the plates swing below ground. The last step is held for 8 ns, several bias
* time constants.
.option method=trap
.tran 2p 32n 0 2p

.control
.include ../build/stress/lo6g_settled_save.spice
* the windings' ends, which the feed's series inductance sets apart from the pair's drains
save v(xdut.dp) v(xdut.dn)
run
.include ../build/stress/lo6g_settled.spice
meas tran low_p0 min v(xdut.xcore.xbank.plate_p0_0) from=8n
meas tran low_n0 min v(xdut.xcore.xbank.plate_n0_0) from=8n
meas tran low_p1 min v(xdut.xcore.xbank.plate_p1_0) from=8n
meas tran low_n1 min v(xdut.xcore.xbank.plate_n1_0) from=8n
meas tran low_p2 min v(xdut.xcore.xbank.plate_p2_0) from=8n
meas tran low_n2 min v(xdut.xcore.xbank.plate_n2_0) from=8n
meas tran low_p3 min v(xdut.xcore.xbank.plate_p3_0) from=8n
meas tran low_n3 min v(xdut.xcore.xbank.plate_n3_0) from=8n
meas tran low_p4 min v(xdut.xcore.xbank.plate_p4_0) from=8n
meas tran low_n4 min v(xdut.xcore.xbank.plate_n4_0) from=8n
meas tran low_p5 min v(xdut.xcore.xbank.plate_p5_0) from=8n
meas tran low_n5 min v(xdut.xcore.xbank.plate_n5_0) from=8n
let plate_min_v = low_p0
let plate_min_v = 0.5*(plate_min_v+low_n0-abs(plate_min_v-low_n0))
let plate_min_v = 0.5*(plate_min_v+low_p1-abs(plate_min_v-low_p1))
let plate_min_v = 0.5*(plate_min_v+low_n1-abs(plate_min_v-low_n1))
let plate_min_v = 0.5*(plate_min_v+low_p2-abs(plate_min_v-low_p2))
let plate_min_v = 0.5*(plate_min_v+low_n2-abs(plate_min_v-low_n2))
let plate_min_v = 0.5*(plate_min_v+low_p3-abs(plate_min_v-low_p3))
let plate_min_v = 0.5*(plate_min_v+low_n3-abs(plate_min_v-low_n3))
let plate_min_v = 0.5*(plate_min_v+low_p4-abs(plate_min_v-low_p4))
let plate_min_v = 0.5*(plate_min_v+low_n4-abs(plate_min_v-low_n4))
let plate_min_v = 0.5*(plate_min_v+low_p5-abs(plate_min_v-low_p5))
let plate_min_v = 0.5*(plate_min_v+low_n5-abs(plate_min_v-low_n5))
let difference = v(xdut.dp) - v(xdut.dn)
meas tran amp_v max difference from=29n to=32n
print plate_min_v amp_v
.endc
.end
