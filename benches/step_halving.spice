* lo6g frequency read at a 0.8 ps and a 0.4 ps maximum step
.param code=0
.include steps_tran.spice

.option method=trap
.tran 0.8p 10.5n 0 0.8p

* Each run starts after a reset, because a second transient in one session starts from
* another state and reads up to 3 MHz off.
.control
save v(dp) v(dn)
run
let difference = v(dp) - v(dn)
meas tran cycle_start when difference=0 rise=1 from=6.5n
meas tran cycle_stop when difference=0 rise=21 from=6.5n
let frequency = 20 / (cycle_stop - cycle_start)
setplot const
let f_full = tran1.frequency
reset
tran 0.4p 10.5n 0 0.4p
let difference = v(dp) - v(dn)
meas tran cycle_start when difference=0 rise=1 from=6.5n
meas tran cycle_stop when difference=0 rise=21 from=6.5n
let frequency = 20 / (cycle_stop - cycle_start)
let f_ghz = f_full / 1e9
let f_half_ghz = frequency / 1e9
let step_shift_mhz = abs(frequency - f_full) / 1e6
print f_ghz f_half_ghz step_shift_mhz
.endc
.end
