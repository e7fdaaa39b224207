lo6g prescaler bench

.param fin=6.0e9
.param settle=4n
.param stop={settle + 88 / fin}
.csparam vdd={vdd}
.csparam fin={fin}
.csparam settle={settle}

.include ../spice/lo_prescaler.spice

Vdd vdd 0 {vdd}
* prescaler supply, measured
Vsense vdd vdd_prescaler 0

* stand-in for lo_bias
Ibias vdd vbn 100u
XMbias vbn vbn 0 0 sg13_lv_nmos w=5u l=0.26u ng=1 m=1
XRtop vdd vcm 0 rppd w=0.5u l=25u b=0 m=1
XRbottom vcm 0 0 rppd w=0.5u l=35u b=0 m=1

* secondary, 0.6 V peak a side around vdd, 100 ohm a side
Vsecondaryp secondaryp 0 sin({vdd} 0.6 {fin})
Vsecondaryn secondaryn 0 sin({vdd} -0.6 {fin})
Rsourcep secondaryp inp 100
Rsourcen secondaryn inn 100

Xdut inp inn vbn vcm div_out vdd_prescaler 0 lo_prescaler
* counter input
Xload counter div_out vdd 0 sg13g2_inv_1

.option method=trap
.tran 1p {stop} 0 1p

.control
save v(div_out) i(Vsense) v(xdut.xinput.clockp)
run
let half = vdd / 2
meas tran t_start when v(div_out)=$&half rise=1
meas tran t_first when v(div_out)=$&half rise=1 td=$&settle
meas tran t_last when v(div_out)=$&half rise=5 td=$&settle
let fout = 4 / (t_last - t_first)
let div_ratio = fin / fout
let fout_mhz = fout / 1e6
let high = v(div_out) gt half
meas tran high_share avg high from=$&t_first to=$&t_last
meas tran isupply avg i(Vsense) from=$&t_first to=$&t_last
let idd_ma = isupply * 1e3
let duty = high_share
meas tran clock_max_v max v(xdut.xinput.clockp)
let start_ns = t_start * 1e9
print div_ratio fout_mhz idd_ma duty clock_max_v start_ns
.endc

.end
