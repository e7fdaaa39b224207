* lo_buffer driving the mixer LO port from the secondary

.param fin=6.0e9
.param amplitude=0.33
.csparam fin={fin}
* passives as the corner or a row's parameters set them
.csparam rppd_sheet={rsh_rppd}
.csparam rhigh_sheet={rsh_rhigh}
.csparam mim_density={cap_carea*1e15}
.csparam mim_fringe={cap_cpara}
.include mixer_lo.spice

Vsupply vdd 0 {vdd}
* buffer supply, measured
Vsense vdd vdd_buffer 0

* bias, enabled
Iref vdd iref 100u
Rref vdd iref 1meg
Ven en_source 0 {vdd}
Ren en_source en 1k
Xbias iref en vbt vbn vcm vdd 0 lo_bias

* secondary at the amplitude row's least swing, 0.33 V peak a side around vdd, 100 ohm a side
Vsecondaryp secondaryp 0 dc {vdd} ac 0.5 sin({vdd} {amplitude} {fin})
Vsecondaryn secondaryn 0 dc {vdd} ac 0.5 180 sin({vdd} {-amplitude} {fin})
Rsourcep secondaryp inp 100
Rsourcen secondaryn inn 100

Xdut inp inn lop lon vbn vdd_buffer 0 lo_buffer
Xmixer lop lon vdd 0 mixer_lo
* output wiring of the macro, as in lo6g
xwire_lop lop 0 cparasitic c=15f
xwire_lon lon 0 cparasitic c=15f

.option method=trap

.control
save v(lop) v(lon) v(inp) v(vbn) v(xdut.tail) v(xdut.gatep) v(xdut.gaten)
save v(xmixer.rfp) v(xmixer.rfn) v(xmixer.ifp) v(xmixer.ifn) i(Vsense) i(Vsecondaryp)
tran 1p 8n 0 1p

* swing and supply over the last 3 ns, after the input coupling has settled
let differential = v(lop) - v(lon)
meas tran swing max differential from=5n to=8n
meas tran isupply avg i(Vsense) from=5n to=8n
meas tran tail avg v(xdut.tail) from=5n to=8n
let idd_ma = isupply * 1e3

* terminal voltages of the buffer and the mixer switches
let input_p_gs = v(xdut.gatep) - v(xdut.tail)
let input_p_gd = v(xdut.gatep) - v(lon)
let input_p_ds = v(lon) - v(xdut.tail)
let input_p_gb = v(xdut.gatep)
let input_n_gs = v(xdut.gaten) - v(xdut.tail)
let input_n_gd = v(xdut.gaten) - v(lop)
let input_n_ds = v(lop) - v(xdut.tail)
let input_n_gb = v(xdut.gaten)
let tail_gs = v(vbn)
let tail_gd = v(vbn) - v(xdut.tail)
let tail_ds = v(xdut.tail)
let switch1_gs = v(lop) - v(xmixer.ifp)
let switch1_gd = v(lop) - v(xmixer.rfp)
let switch1_ds = v(xmixer.rfp) - v(xmixer.ifp)
let switch2_gs = v(lon) - v(xmixer.ifn)
let switch2_gd = v(lon) - v(xmixer.rfp)
let switch2_ds = v(xmixer.rfp) - v(xmixer.ifn)
let switch3_gs = v(lon) - v(xmixer.ifp)
let switch3_gd = v(lon) - v(xmixer.rfn)
let switch3_ds = v(xmixer.rfn) - v(xmixer.ifp)
let switch4_gs = v(lop) - v(xmixer.ifn)
let switch4_gd = v(lop) - v(xmixer.rfn)
let switch4_ds = v(xmixer.rfn) - v(xmixer.ifn)
let input_p_db = v(lon)
let input_n_db = v(lop)
let vmax_v = 0
foreach difference input_p_gs input_p_gd input_p_ds input_p_gb input_p_db input_n_gs input_n_gd input_n_ds input_n_gb input_n_db tail_gs tail_gd tail_ds switch1_gs switch1_gd switch1_ds switch2_gs switch2_gd switch2_ds switch3_gs switch3_gd switch3_ds switch4_gs switch4_gd switch4_ds
  meas tran high max $difference from=5n to=8n
  meas tran low min $difference from=5n to=8n
  if high > vmax_v
    let vmax_v = high
  end
  if -low > vmax_v
    let vmax_v = -low
  end
end

echo "mixer_swing_v = $&swing"
echo "vmax_v = $&vmax_v"
echo "idd_ma = $&idd_ma"
echo "tail_v = $&tail"
echo "rppd_sheet_ohm = $&rppd_sheet"
echo "rhigh_sheet_ohm = $&rhigh_sheet"
echo "mim_ff_um2 = $&mim_density"
echo "mim_fringe_factor = $&mim_fringe"

* input capacitance a side at fin, small signal at the operating point
ac lin 1 $&fin $&fin
let input_cap_ff = imag(-i(Vsecondaryp) / v(inp)) / (2 * pi * fin) * 1e15
echo "input_cap_ff = $&input_cap_ff"
.endc

.end
