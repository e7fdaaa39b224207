* lo_trim_bank through its feed and alone, for the series inductance that the tank sees
.param code=63
.include ../build/xschem/lo_bias.spice
.include ../spice/lo_feed.spice
.include ../build/wiring/bank_feed.spice

.func bit(n) {floor(code/2**n) - 2*floor(code/2**(n+1))}

vsupply vdd 0 {vdd}
iref vdd iref 100u
rref vdd iref 1meg
ven en 0 {vdd}
xbias iref en vbt vbn vcm vdd 0 lo_bias

vc0 c0 0 {vdd*bit(0)}
vc1 c1 0 {vdd*bit(1)}
vc2 c2 0 {vdd*bit(2)}
vc3 c3 0 {vdd*bit(3)}
vc4 c4 0 {vdd*bit(4)}
vc5 c5 0 {vdd*bit(5)}

* top plates at vdd through the windings, here 1 Gohm
rgp gp vdd 1g
rgn gn vdd 1g
itest gn gp dc 0 ac 1
xbank gp gn c0 c1 c2 c3 c4 c5 vcm vdd 0 lo_trim_bank

* the same bank behind the feed's series inductance and resistance a side, as lo_core has them
rfp fp vdd 1g
rfn fn vdd 1g
ifeed fn fp dc 0 ac 1
xfeed fp fn bank_fp bank_fn lo_feed l={bank_feed_l} r={bank_feed_r}
xfed bank_fp bank_fn c0 c1 c2 c3 c4 c5 vcm vdd 0 lo_trim_bank

* Behind a series inductance 1/C falls by omega^2 L, so the loop's inductance is the difference
* of that fall between the band's ends with and without the feed.
.control
ac lin 3 5.4e9 6.6e9
let omega = 2 * pi * real(frequency)
let alone = omega / imag(1 / (v(gp) - v(gn)))
let fed = omega / imag(1 / (v(fp) - v(fn)))
let loop = ((fed[0] - fed[2]) - (alone[0] - alone[2])) / (omega[2]^2 - omega[0]^2)
let side_inductance_ph = 1e12 * loop / 2
print side_inductance_ph
.endc
.end
