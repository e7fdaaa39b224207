* lo6g from enable, with the mixer model and the trim counter's input as loads
.param code=32
.include lo6g_drive.spice
.include ../build/stress/lo6g.spice

.option method=trap
.tran 0.8p 44n 0 0.8p

* amplitude, settled when two windows agree within 1 %
.meas tran amp_early max par('v(xdut.dp)-v(xdut.dn)') from=25n to=28n
.meas tran amp_v max par('v(xdut.dp)-v(xdut.dn)') from=40n to=43n
.meas tran amp_settle_pct param='100*abs(amp_v-amp_early)/amp_v'
.meas tran mixer_swing_v max par('v(lop)-v(lon)') from=40n to=43n
.meas tran idd_ma avg par('-1000*i(vsupply)') from=30n to=43n

* frequency and division over 4 divider periods, once the divider has started too
.meas tran tank_start when par('v(xdut.dp)-v(xdut.dn)')=0 rise=1 from=28.5n
.meas tran tank_stop when par('v(xdut.dp)-v(xdut.dn)')=0 rise=65 from=28.5n
.meas tran f_ghz param='64/(tank_stop-tank_start)/1e9'
.meas tran divider_start when v(div_out)='vdd/2' rise=1 from=28.5n
.meas tran divider_stop when v(div_out)='vdd/2' rise=5 from=28.5n
.meas tran div_ratio param='((divider_stop-divider_start)/4)/((tank_stop-tank_start)/64)'
.end
