lo6g prescaler bench

.param fin=6.0e9
.param settle=4n
.param periods=200
* 24 points a cycle of the input. At fast_hot and 5.2 GHz and at slow_hot and 6.9 GHz it read the
* same count, division, tail, duty and current as a 4 ps step.
.param tstep={1/(24*fin)}
.param stop={settle + (periods + 3) * 16 / fin}
.csparam vdd={vdd}
.csparam fin={fin}
.csparam settle={settle}
.csparam periods={periods}

.include ../spice/lo_prescaler.spice

Vsupply vdd 0 {vdd}
* prescaler supply, measured
Vsense vdd vdd_prescaler 0

* bias, enabled
Iref vdd iref 100u
Rref vdd iref 1meg
Ven en_source 0 {vdd}
Ren en_source en 1k
Xbias iref en vbt vbn vcm vdd 0 lo_bias

* secondary at the amplitude row's least swing, 0.33 V peak a side around vdd, 100 ohm a side
Vsecondaryp secondaryp 0 sin({vdd} 0.33 {fin})
Vsecondaryn secondaryn 0 sin({vdd} -0.33 {fin})
Rsourcep secondaryp inp 100
Rsourcen secondaryn inn 100

Xdut inp inn vbn vcm div_out vdd_prescaler 0 lo_prescaler
* the macro's route of div_out, as in lo6g.spice
xwire_div_out div_out 0 cparasitic c=5f
* counter input
Xload counter div_out vdd 0 sg13g2_inv_1

.option method=trap
.tran {tstep} {stop} 0 {tstep}

.control
save v(div_out) i(Vsense) v(xdut.xinput.clockp)
save v(xdut.xinput.xstage1.xmaster.tail) v(xdut.xinput.xstage1.xslave.tail)
save v(inp) i(Vsecondaryp)
run
let half = vdd / 2
let cycle = 1 / fin
meas tran t_start when v(div_out)=$&half rise=1
meas tran t_first when v(div_out)=$&half rise=1 td=$&settle
let last_edge = periods + 1
meas tran t_last when v(div_out)=$&half rise=$&last_edge td=$&settle
let div_ratio = fin * (t_last - t_first) / periods
let fout_mhz = periods / (t_last - t_first) / 1e6

* Rising edges of div_out against tank cycles, from the edge after t_first to the one at
* t_last. The source is an exact sine, so the tank cycles in between are fin times the time.
let high = v(div_out) gt half
let samples = length(high)
let before = high[0, samples - 2]
let after = high[1, samples - 1]
let later = time[1, samples - 1]
let window_start = t_first + cycle / 2
let window_stop = t_last + cycle / 2
let rising = (after gt before) * (later gt window_start) * (later le window_stop)
let edges = floor(mean(rising) * length(rising) + 0.5)
let tank_cycles = floor(fin * (t_last - t_first) + 0.5)
let count_error = tank_cycles - 16 * edges

* supply, duty and first-stage tails over the first four output periods
let four_periods = t_first + 64 * cycle
meas tran high_share avg high from=$&t_first to=$&four_periods
meas tran isupply avg i(Vsense) from=$&t_first to=$&four_periods
meas tran master_tail avg v(xdut.xinput.xstage1.xmaster.tail) from=$&t_first to=$&four_periods
meas tran slave_tail avg v(xdut.xinput.xstage1.xslave.tail) from=$&t_first to=$&four_periods
let idd_ma = isupply * 1e3
let duty = high_share
let stage1_tail_v = master_tail
if slave_tail < master_tail
  let stage1_tail_v = slave_tail
end
meas tran clock_max_v max v(xdut.xinput.clockp)

* input capacitance a side at fin from the fundamentals of the input current and voltage
let omega = 2 * pi * fin
let carrier_cos = cos(omega * time)
let carrier_sin = sin(omega * time)
let current_cos = -i(Vsecondaryp) * carrier_cos
let current_sin = -i(Vsecondaryp) * carrier_sin
let voltage_cos = v(inp) * carrier_cos
let voltage_sin = v(inp) * carrier_sin
meas tran ic integ current_cos from=$&t_first to=$&four_periods
meas tran is integ current_sin from=$&t_first to=$&four_periods
meas tran vc integ voltage_cos from=$&t_first to=$&four_periods
meas tran vs integ voltage_sin from=$&t_first to=$&four_periods
let input_cap_ff = (vc * is - ic * vs) / (vc * vc + vs * vs) / omega * -1e15
let start_ns = t_start * 1e9
print div_ratio count_error fout_mhz idd_ma duty stage1_tail_v clock_max_v input_cap_ff start_ns
.endc

.end
