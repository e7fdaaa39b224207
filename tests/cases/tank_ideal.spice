* lo_xfmr with ideal 156 fF across the drains and 549 fF across the gates
.include ../../spice/lo_xfmr.spice
v_dd vdd 0 {vdd}
x_xfmr dp dn vdd gp gn vdd 0 lo_xfmr
c_primary dp dn 156f
c_secondary gp gn 549f
.end
