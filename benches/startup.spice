* lo6g start-up from enable at code 63
.param code=63
.include lo6g_drive.spice

.option method=trap
.tran 2p 40n 0 2p

.control
save v(xdut.dp) v(xdut.dn)
run
let difference = v(xdut.dp) - v(xdut.dn)
meas tran amp_final max difference from=32n to=40n
let level = 0.9 * amp_final
meas tran t_cross when difference=$&level rise=1
let t90_ns = (t_cross - 1.05e-9) * 1e9
print t90_ns
.endc
.end
