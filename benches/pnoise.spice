* lo6g phase noise at 1 MHz, a Leeson estimate from .noise of the pair at its bias and the tank Q
.param code=32
.include ../spice/lo6g.spice
.include mixer_lo.spice

.func bit(n) {floor(code/2**n) - 2*floor(code/2**(n+1))}

vsupply vdd 0 {vdd}
iref vdd iref 100u
rref vdd iref 1meg
ven en 0 {vdd}
vc0 c0 0 {vdd*bit(0)}
vc1 c1 0 {vdd*bit(1)}
vc2 c2 0 {vdd*bit(2)}
vc3 c3 0 {vdd*bit(3)}
vc4 c4 0 {vdd*bit(4)}
vc5 c5 0 {vdd*bit(5)}
xbias iref en vbt vbn vcm vdd 0 lo_bias

* the pair at its bias, drains and gates at vdd, differential drain current sensed noiselessly
vdrain_p vdd drain_p 0
vdrain_n vdd drain_n 0
xpair drain_p drain_n vdd vdd vbt c0 c1 c2 c3 c4 c5 0 lo_pair
bsense sense 0 v={0.5*(i(vdrain_p)-i(vdrain_n))}

* the tank at the same code, its own pair held off
vtail_off tail_off 0 0
xcore tank_p tank_n gp gn tail_off vcm c0 c1 c2 c3 c4 c5 vdd 0 lo_core
xbuffer gp gn lop lon vbn vdd 0 lo_buffer
xprescaler gp gn vbn vcm div_out vdd 0 lo_prescaler
xmixer lop lon vdd 0 mixer_lo
itest tank_n tank_p dc 0 ac 1

* KLU gives wrong .noise results
.option sparse

* circuit temperature in kelvin
btemperature kelvin 0 v={temper + 273.15}

.control
op
let itail = i(vdrain_p) + i(vdrain_n)
let temperature = v(kelvin)
noise v(sense) itest lin 1 6e9 6e9
ac lin 2001 4e9 9e9
let impedance = mag(v(tank_p) - v(tank_n))
meas ac r_tank_ohm max impedance
let half = r_tank_ohm / sqrt(2)
meas ac f_low when impedance=$&half rise=1
meas ac f_high when impedance=$&half fall=1
let f_tank = sqrt(f_low * f_high)
let q_tank = f_tank / (f_high - f_low)
let s_pair = noise1.onoise_spectrum^2
let boltzmann = 1.380649e-23
let tank_noise = 4 * boltzmann * op1.temperature / r_tank_ohm
let noise_factor = 1 + s_pair / tank_noise
let swing = 2 / pi * op1.itail * r_tank_ohm
let power = swing^2 / (2 * r_tank_ohm)
let l1m_dbc = 10 * log10(2 * noise_factor * boltzmann * op1.temperature / power * (f_tank / (2 * q_tank * 1e6))^2)
let f_tank_ghz = f_tank / 1e9
let itail_ma = op1.itail * 1000
print f_tank_ghz q_tank r_tank_ohm itail_ma noise_factor l1m_dbc
.endc
.end
