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
* differential tank voltage and its 90 % level on a 10 ps grid, for the datasheet
let level_trace = level + 0 * difference
let lin-tstep = 10p
linearize difference level_trace
set wr_singlescale wr_vecnames numdgt=5
wrdata startup_waveform.txt difference level_trace
.endc
.end
