* lo_bias from enable, with the pair tail and the CML tails as loads

.csparam vdd={vdd}

Vsupply vdd 0 {vdd}
* bias block supply and reference, measured together
Vsense vdd vdd_bias 0
Iref vdd_bias iref 100u
Rref vdd_bias iref 1meg

* enable at 5 ns, 100 ps edge through 1 kohm
Ven en_source 0 pulse(0 {vdd} 5n 100p 100p 1u 2u)
Ren en_source en 1k

Xdut iref en vbt vbn vcm vdd_bias 0 lo_bias

* pair tail, 35 units in one device, drains held near 0.5 V by the pair's sources (about 30 ohm)
XMtail tail vbt tail_source 0 sg13_lv_nmos w=350u l=0.5u ng=70 m=1
XRtail tail_source 0 0 rppd w=35u l=3.5u b=0 m=1
Rtail tail tail_level 30
Vtail tail_level 0 0.6

* CML tails. The buffer's copy unit sits at 0.5 V, the drain of its mirror's diode.
* The 18 units of the later prescaler stages, the 3 of div_out and the copy that
* feeds the first stage's own mirror sit at 0.35 V (estimate).
XMlow low_tail vbn 0 0 sg13_lv_nmos w=5u l=0.26u ng=1 m=1
Vlow low_tail 0 0.5
XMhigh high_tail vbn 0 0 sg13_lv_nmos w=110u l=0.26u ng=22 m=1
Vhigh high_tail 0 0.35

* one unit with its drain held at vbn, as in the interface
XMmatched matched vbn 0 0 sg13_lv_nmos w=5u l=0.26u ng=1 m=1
Ematched matched_level 0 vbn 0 1
Vmatched matched_level matched 0

.option method=trap
.tran 10p 80n 0 20p

.control
save v(en) v(vbt) v(vbn) v(vcm) i(Vsense) i(Vtail) i(Vlow) i(Vhigh) i(Vmatched)
run
meas tran vbt_final avg v(vbt) from=70n to=80n
meas tran vbn_final avg v(vbn) from=70n to=80n
meas tran vcm_final avg v(vcm) from=70n to=80n
meas tran itail avg i(Vtail) from=70n to=80n
meas tran ilow avg i(Vlow) from=70n to=80n
meas tran ihigh avg i(Vhigh) from=70n to=80n
meas tran imatched avg i(Vmatched) from=70n to=80n
meas tran isupply avg i(Vsense) from=70n to=80n

* tails while disabled
meas tran ioff avg i(Vtail) from=3n to=4n
meas tran ioff_cml avg i(Vlow) from=3n to=4n
meas tran vcm_off avg v(vcm) from=3n to=4n

* settling, from en at half supply to the last entry into the 1 % band
let half = vdd / 2
meas tran t_enable when v(en)=$&half rise=1
let excess = abs(v(vbt) - vbt_final) - 0.01 * vbt_final
meas tran t_band when excess=0 cross=last

let itail_unit_ua = -itail / 35 * 1e6
let icml_unit_ua = -(ilow + ihigh) / 23 * 1e6
let icml_matched_ua = imatched * 1e6
let t_settle_ns = (t_band - t_enable) * 1e9
let idd_bias_ma = isupply * 1e3
let itail_off_ua = -(ioff + ioff_cml) * 1e6
echo "vbt_v = $&vbt_final"
echo "vbn_v = $&vbn_final"
echo "vcm_v = $&vcm_final"
echo "vcm_off_v = $&vcm_off"
echo "itail_unit_ua = $&itail_unit_ua"
echo "icml_unit_ua = $&icml_unit_ua"
echo "icml_matched_ua = $&icml_matched_ua"
echo "t_settle_ns = $&t_settle_ns"
echo "idd_bias_ma = $&idd_bias_ma"
echo "itail_off_ua = $&itail_off_ua"
.endc

.end
