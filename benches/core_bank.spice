* lo_trim_bank alone at 6 GHz, its vcm from lo_bias
.param code=0
.include ../build/xschem/lo_bias.spice

.func bit(n) {floor(code/2**n) - 2*floor(code/2**(n+1))}

vsupply vdd 0 {vdd}
iref vdd iref 100u
rref vdd iref 1meg
ven en 0 {vdd}
xbias iref en vbt vbn vcm vdd 0 lo_bias

* top plates at vdd through the windings, here 1 Gohm
rgp gp vdd 1g
rgn gn vdd 1g
itest gn gp dc 0 ac 1

vc0 c0 0 {vdd*bit(0)}
vc1 c1 0 {vdd*bit(1)}
vc2 c2 0 {vdd*bit(2)}
vc3 c3 0 {vdd*bit(3)}
vc4 c4 0 {vdd*bit(4)}
vc5 c5 0 {vdd*bit(5)}
xbank gp gn c0 c1 c2 c3 c4 c5 vcm vdd 0 lo_trim_bank

.control
ac lin 1 6e9 6e9
let admittance = 1 / (v(gp) - v(gn))
let bank_c_ff = 1e15 * imag(admittance) / (2 * pi * 6e9)
let bank_q = imag(admittance) / real(admittance)
print bank_c_ff bank_q
.endc
.end
