# Oscillator core

The core is lo_pair and lo_trim_bank on the lumped transformer lo_xfmr, wired in spice/lo_core.spice. The pair's drains drive the 1.25 nH primary and its gates take the 1.07 nH secondary, cross-coupled, with both centre taps at vdd. The secondary carries about 1.2 times the drain swing at the fundamental and a small third harmonic in antiphase, so only the fundamental can build up while the drain waveform is squared by the second impedance peak. Both cells are drawn (doc/layout.md), and every bench of the oscillator simulates their extracted netlists.

## Tank

The tank is set by the fixed primary MIM in lo_pair (9.1 um square, about 126 fF across the drains), the fixed secondary MIM in lo_trim_bank (6.50 um square) and the bank with its extracted wiring. The extracted cells carry their own wiring capacitance. Their wiring inductance and resistance, which extraction cannot see, stand in lo_core as a series inductor and resistor on each side of the bank and of the pair, with the values that python/lo6g/inductance.py estimates from the drawn cells (README, "Wiring inductance"). X = LsCs/LpCp is about 3.4 at mid-code, and the coupled-tank equation (lo6g.budget) puts the second peak near three times the first.

## Pair and tail

The pair devices are 30 um wide (15 fingers of 2 um, L 0.13 um). The width keeps the pair's gate-source voltage low enough that the tail node stays above 0.35 V at slow_hot and 1.08 V. The tail is built of 100 uA units of sg13_lv_nmos at L 0.5 um over rppd, copied from vbt of lo_bias. The swing falls with frequency, so the tail follows the code in a base leg and six binary legs, each switched by its code bit above its mirror, so that a switch's drop costs headroom and not current.

| Leg | Units | Mirror | Switch | Current |
|---|---|---|---|---|
| base | 22 | 220 um, 44 fingers | none | 2.2 mA |
| code[0] | 1/4 | 2.5 um | 1 um | 25 uA |
| code[1] | 1/2 | 5 um | 1 um | 50 uA |
| code[2] | 1 | 10 um, 2 fingers | 2.5 um | 100 uA |
| code[3] | 2 | 20 um, 4 fingers | 5 um | 200 uA |
| code[4] | 4 | 40 um, 8 fingers | 10 um, 2 fingers | 400 uA |
| code[5] | 8 | 80 um, 16 fingers | 20 um, 4 fingers | 800 uA |

The tail is 100 uA times (22 + code/4), 2.2 mA at code 0 and 3.775 mA at code 63. The 64-code sweeps (doc/sweeps, `make sweeps`, core extracted with the feeds' estimated wiring in) show the swing falling from 0.763 V at code 0 to 0.626 V at code 63 at slow_hot, without a jump at any code. At fast_cold it stays between 0.935 V (code 50) and 0.995 V (code 8), and the stress between 1.360 V and 1.361 V at every code. Before the feeds' series inductance and resistance were in every run, the same sweeps gave 0.746 V at slow_hot code 63 (README, "Wiring inductance").

## Trim bank

Each of the 63 units is a pair of 3.10 um cap_cmim with a 16 um NMOS switch in four fingers between their bottom plates and its own pair of rhigh bias resistors (0.5 um by 40 um) to the bit's bias node. An inverter between vcm and vss drives the bias node of each bit, so the bottom plates sit at vss while the bit is on and at vcm (about 0.7 V) while it is off. The off plates then swing about vcm, which keeps the switch junctions off in every steady state and the switch within 1.5 V. Bit k has 2^k units, and the frequency falls as the code rises.

The unit and fixed MIMs and the switch are sized on the extracted bank. The drawn tile adds about 2.0 fF to a unit's off capacitance and 1.5 fF to its on capacitance (doc/layout.md), so the schematic sizes of 3.05 um and 11.42 um, which had put code 0 at 6.527 GHz on the schematic, became 3.10 um and 7.30 um. The bank fed from its spine, with the feed's estimated 18.3 pH a side in series, then took a 6.50 um fixed MIM and a 16.5 um switch (doc/failures/bank_switch_q.md), which the steps bench put at 6.342 GHz for code 0 at slow_hot and 5.651 GHz for code 63 at fast_cold (doc/failures/bank_feed_inductance.md). The Metal5 shields between the tiles, which keep the steps equal, cost the switched Q some of its margin, and the switch grew from 15 um to 16 um to restore it (doc/failures/bank_plate_coupling.md).

The lo6g.stress module writes the device_stress measures from the netlists as ngspice control lines, which run on the saved node voltages after the transient: for each sg13_lv device of the macro its largest gate-source, gate-drain or drain-source voltage, its gate-bulk voltage and its drain or source junction voltage, and the worst device of each kind. The circuit carries no probe sources, which had cost about a third of each macro run, and a node that a run lacks stops the run with an error. The drawn bank labels every unit's plates with the schematic's names, so the measures and the benches reach them in the extracted netlist.
