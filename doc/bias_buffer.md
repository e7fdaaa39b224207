# Bias block and LO buffer

## lo_bias

The bench reference current flows into a diode-connected pair-tail unit (sg13_lv_nmos 10 um / 0.5 um, two fingers, over one rppd of 1 um / 3.5 um). Its gate is vbt, so the tail units of lo_pair copy 100 uA each. vbt leaves the block through a 520 ohm rppd. Together with the 1.5 pF of tail gates that resistor forms the low-pass towards the pair. A 150 fF MIM on the reference side shorts the 12 GHz ripple that the tail gates couple back through their gate-drain capacitance, so the ripple stays off the reference. The filter is small on purpose. The reference itself has only 100 uA to charge about 1.7 pF from vss after enable, and a larger resistor or capacitor pushes vbt past 15 ns.

vbn is made by a half unit (5 um / 0.5 um over two unit resistors in series) that copies 50 uA into a PMOS mirror of 20 um / 1 um. The mirror output is twice the diode and feeds 100 uA into a diode-connected CML tail unit (5 um / 0.26 um), which is decoupled by 1 pF of MIM. The PMOS devices are wide so that the copy keeps its drain above 0.3 V at 1.08 V and cold.

vcm is the gate of a long diode-connected NMOS (4 um / 3 um) over a 2 kohm rppd, decoupled by 0.6 pF. It is fed by about 20 uA through a 25 kohm rppd from vdd and by 15 uA from a PMOS leg of the vbn mirror (6.5 um / 1 um), which copies the reference. The window of bias_vcm, 0.63 V to 0.77 V, is 10 % either side of 0.70 V, about the spread of the supply and of the rppd sheet, so neither a divider nor the reference current through a resistor holds it. A diode at a fixed current spreads 0.17 V over the corners with a short device and 0.08 V with a long one near its zero-temperature current density. The resistor's current rises at high supply and low sheet resistance, and the drop across the source resistor with it, which offsets the lower threshold of fast devices where both come together at fast_hot_low. The vcm branch stays on while the block is disabled, when the reference leg is off and the resistor alone holds the bank's bottom plates at 0.56 V to 0.63 V.

When en is low, an inverter turns on pull-downs on the reference node, vbt and vbn, and a PMOS pull-up turns the mirror off. The reference current then flows into the reference pull-down. When en rises, nothing else is needed, because the reference is fed from outside and the block has no self-biased loop.

| Port | Direction | Function |
|---|---|---|
| iref | in | 100 uA reference current, into the block |
| en | in | CMOS enable, high is on |
| vbt | out | pair-tail gate bias |
| vbn | out | CML tail gate bias |
| vcm | out | bias of the bank's off bottom plates, no DC load |
| vdd, vss | supply | |

## lo_buffer

Each input takes the secondary through a 97 fF MIM and is biased through 10 kohm of rppd. The NMOS pair (20 um / 0.13 um, eight fingers) drives rppd loads of about 370 ohm. The coupling capacitor and the gate pass about 0.7 of the secondary's swing, and the swing on the mixer is close to the tail current times the load, so the loads set it. The outputs drive the mixer model directly, and the bench adds the macro's 15 fF of output wiring on each side.

The tail is 100 units of 10 um / 0.5 um, each at a quarter of the unit current, 2.5 mA in all. One vbn unit feeds a PMOS diode (20 um / 0.5 um), whose mirror puts 200 uA into eight such units as the tail's diode. At this density the tail devices saturate at 0.157 V at slow_hot and 0.108 V at slow_cold (PSP vdss, bench runs), against 0.22 V for a unit on vbn. The long devices copy the diode within a few percent although the tail node sits 0.1 V to 0.15 V below the diode's gate. The mirror runs at 200 uA so that the tail's 500 um² of gate charges within 5 ns of vbn after enable.

The input common mode comes from a replica of an input device (2 um / 0.13 um) at the pair's current density, fed 100 uA from the same PMOS diode, over a 2.5 kohm rppd. The gates therefore sit one gate-source voltage of the pair above 0.25 V, and the tail node near 0.2 V, at every corner. A divider at 0.8 vdd put the gates highest where the threshold is lowest. It left the tail node at 0.17 V at slow_hot, and at fast_cold it put the gates at 1.06 V, where the replica puts them at 1.00 V, which lowers the input devices' gate-bulk peak. While the block is disabled the replica carries no current, and a 50 kohm rhigh from vdd holds the gates near 0.53 V. Without it the gates started from near vss under the secondary's swing, and the input devices saw 1.52 V from gate to drain in a lo run at typical (see the design failure note on the buffer tail in triode).

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | secondary, through the coupling capacitors |
| lop, lon | out | mixer LO port |
| vbn | in | CML tail bias |
| vdd, vss | supply | |

## Mixer LO load

benches/mixer_lo.spice is the LO port of a double-balanced passive mixer. Four sg13_lv_nmos switches of 5 um / 0.13 um (two fingers) take their gates from lop and lon. The RF port is a 50 ohm source on each side and the IF port a 1 kohm differential termination, both at vdd minus 0.7 V from an ideal source. The four gates put about 11 fF on each LO node in an AC run at the operating point, and an LO routing estimate of 18 fF brings each node to about 30 fF.

## Results

All figures are schematic figures from `signoff sim signoff/lo6g.toml BENCH --corner CORNER`, run from the project root.

| Figure | Target | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| vbt_v (V) | | 0.550 | 0.624 | 0.480 | bias |
| itail_unit_ua, drains at 0.5 V | 97 to 103 | 98.9 | 97.3 | 100.7 | bias |
| vbn_v (V) | | 0.511 | 0.576 | 0.450 | bias |
| icml_matched_ua, drain at vbn | 97 to 103 | 102.4 | 95.6 | 108.9 | bias |
| icml_unit_ua, drains at 0.2 V and 0.35 V | 97 to 103 | 88.2 | 80.1 | 96.2 | bias |
| vcm_v (V) | 0.65 to 0.75 | 0.696 | 0.732 | 0.661 | bias |
| t_settle_ns, vbt to 1 % | 15 | 13.1 | 12.7 | 13.9 | bias |
| idd_bias_ma, with the reference | 0.3 | 0.274 | 0.257 | 0.293 | bias |
| itail_off_ua, all tails while disabled | | 0.13 | 0.0002 | 5.4 | bias |

The buffer rows below come from `signoff sim signoff/lo6g.toml buffer --corner typical,slow_cold,slow_hot,fast_cold,fast_hot -j 2`, with 0.33 V peak a side at the input through 100 ohm, measured from 5 ns to 8 ns. Each run takes about 4 s.

| Corner | fin (GHz) | mixer_swing_v | idd_ma | tail_v | input_cap_ff | vmax_v |
|---|---|---|---|---|---|---|
| typical | 5.2 | 0.677 | 2.23 | 0.247 | 30.5 | 1.183 |
| typical | 6.9 | 0.631 | 2.24 | 0.252 | 29.1 | 1.186 |
| slow_cold | 5.2 | 0.645 | 1.77 | 0.141 | 30.1 | 1.100 |
| slow_cold | 6.9 | 0.590 | 1.78 | 0.144 | 28.5 | 1.102 |
| slow_hot | 5.2 | 0.630 | 1.84 | 0.162 | 28.7 | 1.101 |
| slow_hot | 6.9 | 0.578 | 1.85 | 0.165 | 27.3 | 1.103 |
| fast_cold | 5.2 | 0.699 | 2.55 | 0.340 | 31.5 | 1.264 |
| fast_cold | 6.9 | 0.659 | 2.56 | 0.344 | 30.3 | 1.266 |
| fast_hot | 5.2 | 0.649 | 2.66 | 0.361 | 30.0 | 1.267 |
| fast_hot | 6.9 | 0.614 | 2.66 | 0.366 | 28.9 | 1.269 |

The row buffer_band_edges asks for 0.55 V, 10 % over the 0.5 V of mixer_drive, and is met at every corner. vmax_v is the largest terminal voltage of the buffer and mixer devices against 1.5 V.

## Open points

The CML tail units carry less than 100 uA where their drains sit low. The buffer's tail node sits at 0.14 V to 0.17 V at the slow corners, below the 0.22 V that a vbn unit needs at slow_hot to stay saturated, so its 25 units carry about 1.8 mA there. The mixer still sees 0.58 V. The prescaler's first stage has a mirror of its own for this reason (see doc/prescaler.md).

The vbn copy follows the supply. The half unit's drain follows vdd through the PMOS diode while the reference drain stays fixed, so a matched CML unit carries 4 % less current at slow_cold and 9 % more at fast_hot. A cascode on the copy would remove this, but it needs a gate level near 1 V that the block does not have.

The off current at fast_hot is the subthreshold leakage of the pair's tail units with their gates at vss (about 4 uA).
