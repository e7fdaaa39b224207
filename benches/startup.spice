* lo6g start-up from enable at code 63
.param code=63
.include lo6g_drive.spice

.option method=trap
.tran 1p 60n 0 1p

.control
save v(xdut.dp) v(xdut.dn)
run
let difference = v(xdut.dp) - v(xdut.dn)
meas tran amp_final max difference from=50n to=60n
let level = 0.9 * amp_final
meas tran t_cross when difference=$&level rise=1
let t90_ns = (t_cross - 1.05e-9) * 1e9
print t90_ns
.endc
.end
