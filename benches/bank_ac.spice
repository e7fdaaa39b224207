* lo_trim_bank at 6 GHz, small signal, every code
.param code=0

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

* Differential capacitance and Q at each code. The step is the change of capacitance from one
* code to the next, which the frequency model takes as its input. The switched part's Q is that of
* the admittance that a code adds to code 0, so the fixed MIM's high Q does not flatter the switches.
* Results go to the const plot, because each analysis starts a new one.
.control
let capacitance = vector(64)
let quality = vector(64)
let conductance = vector(64)
let index = 0
while index < 64
  alterparam code = $&index
  reset
  ac lin 1 6e9 6e9
  let admittance = 1 / (v(gp) - v(gn))
  let c_now = imag(admittance) / (2 * pi * 6e9)
  let q_now = imag(admittance) / real(admittance)
  let g_now = real(admittance)
  set c_now = "$&c_now"
  set q_now = "$&q_now"
  set g_now = "$&g_now"
  setplot const
  let capacitance[index] = $c_now
  let quality[index] = $q_now
  let conductance[index] = $g_now
  let index = index + 1
end
let steps = capacitance[1,63] - capacitance[0,62]
let bank_c0_ff = capacitance[0] * 1e15
let bank_c63_ff = capacitance[63] * 1e15
let bank_step_min_ff = vecmin(steps) * 1e15
let bank_step_max_ff = vecmax(steps) * 1e15
let bank_q_min = vecmin(quality)
let added_c = capacitance[1,63] - capacitance[0]
let added_g = conductance[1,63] - conductance[0]
let switched_q = 2 * pi * 6e9 * added_c / added_g
let switched_q_min = vecmin(switched_q)
let bank_step_spread_pct = 100 * (bank_step_max_ff - bank_step_min_ff) / bank_step_min_ff
print bank_c0_ff bank_c63_ff bank_step_min_ff bank_step_max_ff bank_step_spread_pct bank_q_min switched_q_min
.endc
.end
