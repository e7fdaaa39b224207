# Bias block and LO buffer

## lo_bias

The bench reference current flows into a diode-connected pair-tail unit (sg13_lv_nmos 10 um / 0.5 um, two fingers, over one rppd of 1 um / 3.5 um). Its gate is vbt, so the 35 tail units of lo_pair copy 100 uA each. vbt leaves the block through a 520 ohm rppd. Together with the 1.5 pF of tail gates that resistor forms the low-pass towards the pair. A 150 fF MIM on the reference side shorts the 12 GHz ripple that the tail gates couple back through their gate-drain capacitance, so the ripple stays off the reference. The filter is small on purpose. The reference itself has only 100 uA to charge about 1.7 pF from vss after enable, and a larger resistor or capacitor pushes vbt past 15 ns.

vbn is made by a half unit (5 um / 0.5 um over two unit resistors in series) that copies 50 uA into a PMOS mirror of 20 um / 1 um. The mirror output is twice the diode and feeds 100 uA into a diode-connected CML tail unit (5 um / 0.26 um), which is decoupled by 1 pF of MIM. The PMOS devices are wide so that the copy keeps its drain above 0.3 V at 1.08 V and cold.

vcm is the gate of a small diode-connected NMOS (0.5 um / 0.13 um) fed by 20 uA through a 25 kohm rppd from vdd, and is decoupled by 0.6 pF. We chose a level that follows the threshold rather than a resistive divider. The CML inputs biased at vcm need about 0.65 V of gate-source voltage, which rises at slow and cold corners. A divider from vdd falls there instead, by about 70 mV at slow_cold, and starves the tails of the prescaler's first stage. The vcm branch stays on while the block is disabled, so the bank's bottom plates keep their bias through enable.

When en is low, an inverter turns on pull-downs on the reference node, vbt and vbn, and a PMOS pull-up turns the mirror off. The reference current then flows into the reference pull-down. When en rises, nothing else is needed, because the reference is fed from outside and the block has no self-biased loop.

| Port | Direction | Function |
|---|---|---|
| iref | in | 100 uA reference current, into the block |
| en | in | CMOS enable, high is on |
| vbt | out | pair-tail gate bias |
| vbn | out | CML tail gate bias |
| vcm | out | common mode for bias resistors, no DC load |
| vdd, vss | supply | |

## lo_buffer

Each input takes the secondary through a 75 fF MIM and is biased through 10 kohm of rppd at 0.8 vdd, which the buffer makes itself from an rppd divider (5 kohm over 20 kohm, decoupled by 150 fF). The NMOS pair (20 um / 0.13 um, eight fingers) drives 240 ohm rppd loads, and its tail is 25 vbn units. The coupling capacitor and the gate pass about 0.7 of the secondary's swing. The input bias was first vcm, which left the tail node at 0.15 V and the tail at 1.86 mA (see the design failure note on the buffer tail). At 0.8 vdd the tail node sits at 0.31 V at typical and 0.22 V at slow_hot. The outputs drive the mixer model directly.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | secondary, through the coupling capacitors |
| lop, lon | out | mixer LO port |
| vbn | in | CML tail bias |
| vdd, vss | supply | |

## Mixer LO load

benches/mixer_lo.spice is the LO port of a double-balanced passive mixer. Four sg13_lv_nmos switches of 5 um / 0.13 um (two fingers) take their gates from lop and lon. The RF port is a 50 ohm source on each side and the IF port a 1 kohm differential termination, both at vdd minus 0.7 V from an ideal source. The four gates put about 11 fF on each LO node in an AC run at the operating point, and an LO routing estimate of 18 fF brings each node to about 30 fF.

## Results

All figures are schematic figures from `signoff sim signoff/lo6g.toml BENCH --corner CORNER`, run from the project root. The buffer runs use 0.55 V peak a side at the input and are measured from 5 ns to 8 ns.

| Figure | Target | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| vbt_v (V) | | 0.550 | 0.624 | 0.480 | bias |
| itail_unit_ua, drains at 0.5 V | 97 to 103 | 98.9 | 97.3 | 100.7 | bias |
| vbn_v (V) | | 0.511 | 0.576 | 0.450 | bias |
| icml_matched_ua, drain at vbn | 97 to 103 | 102.4 | 95.6 | 108.9 | bias |
| icml_unit_ua, drains at 0.15 V and 0.35 V | 97 to 103 | 82.9 | 76.0 | 89.4 | bias |
| vcm_v (V) | 0.65 to 0.75 | 0.696 | 0.732 | 0.661 | bias |
| t_settle_ns, vbt to 1 % | 15 | 13.1 | 12.7 | 13.9 | bias |
| idd_bias_ma, with the reference | 0.3 | 0.274 | 0.257 | 0.293 | bias |
| itail_off_ua, all tails while disabled | | 0.13 | 0.0002 | 5.4 | bias |

The buffer rows below were measured with the input biased at 0.8 vdd; slow_hot replaces the slow_cold column for them.

| Figure | Target | typical | slow_hot | Bench |
|---|---|---|---|---|
| mixer_swing_v at 6.0 GHz | 0.5 | 0.597 | 0.575 | buffer |
| idd_ma of the buffer at 6.0 GHz | | 2.34 | 2.00 | buffer |
| tail_v of the buffer at 6.0 GHz | | 0.313 | 0.221 | buffer |
| input_cap_ff a side at 6.0 GHz | | 26.3 | 25.5 | buffer |
| vmax_v at 6.0 GHz, buffer and mixer devices | 1.5 | 1.334 | 1.255 | buffer |

The rows buffer_band_edges (5.2 and 6.9 GHz, every corner) are in the sign-off run.

## Open points

The CML tail units carry less than 100 uA where their drains sit low. The prescaler's first stage keeps its clock inputs at vcm, so its tail drains stay near 0.15 V, where a unit carries about 77 uA; the bias bench assumes that level for it (not measured there). The prescaler still divides at both band edges.

The vbn copy follows the supply. The half unit's drain follows vdd through the PMOS diode while the reference drain stays fixed, so a matched CML unit carries 4 % less current at slow_cold and 9 % more at fast_hot. A cascode on the copy would remove this, but it needs a gate level near 1 V that the block does not have.

The off current at fast_hot is the subthreshold leakage of the 35 tail units with their gates at vss (about 4 uA).
