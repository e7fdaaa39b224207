* one trim-bank unit at 6 GHz, switch on (state 1) or off (state 0)
.param state=1

vsupply vdd 0 {vdd}
vgate c 0 {state*vdd}
vbias bias 0 {(1-state)*0.7}

* top plates at vdd through the windings, here 1 Gohm
rgp gp vdd 1g
rgn gn vdd 1g
itest gn gp dc 0 ac 1

xunit gp gn c bias 0 lo_bank_unit

.control
ac lin 1 6e9 6e9
let admittance = 1 / (v(gp) - v(gn))
let unit_c = imag(admittance) / (2 * pi * 6e9)
let unit_q = imag(admittance) / real(admittance)
let unit_c_ff = unit_c * 1e15
print unit_c_ff unit_q
.endc
.end
