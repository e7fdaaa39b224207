* lo_trim_bank under the largest secondary swing that the stress limit allows
.param code=0 swing=0.85 fin=6e9

.func bit(n) {floor(code/2**n) - 2*floor(code/2**(n+1))}

vsupply vdd 0 {vdd}
iref vdd iref 100u
rref vdd iref 1meg
ven en 0 {vdd}
xbias iref en vbt vbn vcm vdd 0 lo_bias

* secondary swing around vdd, 50 ohm each side
vgp gp_drive 0 dc {vdd} sin({vdd} {swing} {fin})
vgn gn_drive 0 dc {vdd} sin({vdd} {-swing} {fin})
rgp gp_drive gp 50
rgn gn_drive gn 50

* code from logic drivers, 1 kohm and 100 ps edges
vc0 c0_drive 0 pwl(0 0 0.2n 0 0.3n {vdd*bit(0)})
vc1 c1_drive 0 pwl(0 0 0.2n 0 0.3n {vdd*bit(1)})
vc2 c2_drive 0 pwl(0 0 0.2n 0 0.3n {vdd*bit(2)})
vc3 c3_drive 0 pwl(0 0 0.2n 0 0.3n {vdd*bit(3)})
vc4 c4_drive 0 pwl(0 0 0.2n 0 0.3n {vdd*bit(4)})
vc5 c5_drive 0 pwl(0 0 0.2n 0 0.3n {vdd*bit(5)})
rc0 c0_drive c0 1k
rc1 c1_drive c1 1k
rc2 c2_drive c2 1k
rc3 c3_drive c3 1k
rc4 c4_drive c4 1k
rc5 c5_drive c5 1k

xbank gp gn c0 c1 c2 c3 c4 c5 vcm vdd 0 lo_trim_bank

.option method=trap
.tran 1p 6n 0 1p

.control
.include ../build/stress/lo_trim_bank_save.spice
run
.include ../build/stress/lo_trim_bank.spice
* lowest bottom plate, off bits forward-bias their switches below about -0.3 V
meas tran plate_low_p0 min v(xbank.plate_p0_0) from=3n to=6n
meas tran plate_low_p5 min v(xbank.plate_p5_0) from=3n to=6n
meas tran plate_low_n0 min v(xbank.plate_n0_0) from=3n to=6n
meas tran plate_low_n5 min v(xbank.plate_n5_0) from=3n to=6n
let plate_low_p = 0.5*(plate_low_p0+plate_low_p5-abs(plate_low_p0-plate_low_p5))
let plate_low_n = 0.5*(plate_low_n0+plate_low_n5-abs(plate_low_n0-plate_low_n5))
let plate_min_v = 0.5*(plate_low_p+plate_low_n-abs(plate_low_p-plate_low_n))
print plate_min_v
.endc
.end
