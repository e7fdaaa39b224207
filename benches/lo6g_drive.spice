* lo6g with its bench drivers and loads
.include ../spice/lo6g.spice
.include mixer_lo.spice

.param enabled_at_start=0 kick=0
* A search changes the code while the tank runs: the code steps to code_second, code_third and
* code_fourth at one, two and three step_time, which by default lie past the end of any run.
.param code_second={code} code_third={code} code_fourth={code} step_time=1
.func bit(n, value) {floor(value/2**n) - 2*floor(value/2**(n+1))}

* supplies, macro and reference on one source
vsupply vdd 0 {vdd}
vloads vdd_load 0 {vdd}

* reference current, 1 Mohm output resistance
iref vdd iref 100u
rref vdd iref 1meg

* enable and code from logic drivers, 1 kohm and 100 ps edges; the code is set before enable
ven en_drive 0 pwl(0 {vdd*enabled_at_start} 1n {vdd*enabled_at_start} 1.1n {vdd})
ren en_drive en 1k
vc0 c0_drive 0 pwl(0 {vdd*bit(0,code)} {step_time} {vdd*bit(0,code)} {step_time+0.1n} {vdd*bit(0,code_second)}
+ {2*step_time} {vdd*bit(0,code_second)} {2*step_time+0.1n} {vdd*bit(0,code_third)} {3*step_time} {vdd*bit(0,code_third)} {3*step_time+0.1n} {vdd*bit(0,code_fourth)})
vc1 c1_drive 0 pwl(0 {vdd*bit(1,code)} {step_time} {vdd*bit(1,code)} {step_time+0.1n} {vdd*bit(1,code_second)}
+ {2*step_time} {vdd*bit(1,code_second)} {2*step_time+0.1n} {vdd*bit(1,code_third)} {3*step_time} {vdd*bit(1,code_third)} {3*step_time+0.1n} {vdd*bit(1,code_fourth)})
vc2 c2_drive 0 pwl(0 {vdd*bit(2,code)} {step_time} {vdd*bit(2,code)} {step_time+0.1n} {vdd*bit(2,code_second)}
+ {2*step_time} {vdd*bit(2,code_second)} {2*step_time+0.1n} {vdd*bit(2,code_third)} {3*step_time} {vdd*bit(2,code_third)} {3*step_time+0.1n} {vdd*bit(2,code_fourth)})
vc3 c3_drive 0 pwl(0 {vdd*bit(3,code)} {step_time} {vdd*bit(3,code)} {step_time+0.1n} {vdd*bit(3,code_second)}
+ {2*step_time} {vdd*bit(3,code_second)} {2*step_time+0.1n} {vdd*bit(3,code_third)} {3*step_time} {vdd*bit(3,code_third)} {3*step_time+0.1n} {vdd*bit(3,code_fourth)})
vc4 c4_drive 0 pwl(0 {vdd*bit(4,code)} {step_time} {vdd*bit(4,code)} {step_time+0.1n} {vdd*bit(4,code_second)}
+ {2*step_time} {vdd*bit(4,code_second)} {2*step_time+0.1n} {vdd*bit(4,code_third)} {3*step_time} {vdd*bit(4,code_third)} {3*step_time+0.1n} {vdd*bit(4,code_fourth)})
vc5 c5_drive 0 pwl(0 {vdd*bit(5,code)} {step_time} {vdd*bit(5,code)} {step_time+0.1n} {vdd*bit(5,code_second)}
+ {2*step_time} {vdd*bit(5,code_second)} {2*step_time+0.1n} {vdd*bit(5,code_third)} {3*step_time} {vdd*bit(5,code_third)} {3*step_time+0.1n} {vdd*bit(5,code_fourth)})
rc0 c0_drive c0 1k
rc1 c1_drive c1 1k
rc2 c2_drive c2 1k
rc3 c3_drive c3 1k
rc4 c4_drive c4 1k
rc5 c5_drive c5 1k

xdut vdd 0 iref en c0 c1 c2 c3 c4 c5 lop lon div_out lo6g
xmixer lop lon vdd_load 0 mixer_lo
xcounter counter_clock div_out vdd_load 0 sg13g2_inv_1

* tank thermal noise, 4kT/R of 650 ohm over 25 GHz, seeded
inoise xdut.dn xdut.dp dc 0 trrandom(2 20p 0 0.8u)

* kick near the settled swing, for runs that measure frequency alone
ikick xdut.dn xdut.dp pwl(0 0 0.1n 0 0.15n {kick} 0.2n 0)
