* a tank deck whose secondary nodes are named wrongly
.include ../../spice/lo_xfmr.spice
v_dd vdd 0 {vdd}
x_xfmr dp dn vdd sp sn vdd 0 lo_xfmr
c_primary dp dn 156f
c_secondary sp sn 549f
.end
