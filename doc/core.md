# Oscillator core

The core is lo_pair and lo_trim_bank on the lumped transformer lo_xfmr, wired in spice/lo_core.spice. The pair's drains drive the 1.25 nH primary and its gates take the 1.07 nH secondary, cross-coupled, with both centre taps at vdd. The secondary carries about 1.2 times the drain swing at the fundamental and a small third harmonic in antiphase, so only the fundamental can build up while the drain waveform is squared by the second impedance peak.

## Tank

The tank is set by the fixed primary MIM in lo_pair (9.1 um square, about 126 fF across the drains), the fixed secondary MIM in lo_trim_bank (12.45 um square, about 235 fF across the gates) and the bank. With the pair, the wiring estimates and the buffer and prescaler inputs, X = LsCs/LpCp is about 3.4 at mid-code. The coupled-tank equation (lo6g.budget) then puts the second peak at 3.12 times the first and keeps both near 480 ohm at typical (tank bench, schematic).

## Pair and tail

The pair devices are 30 um wide (15 fingers of 2 um, L 0.13 um). The width keeps the pair's gate-source voltage low enough that the tail node stays above 0.35 V at slow_hot and 1.08 V, where a narrower pair starved its tail (see the design failure notes). The tail is built of 100 uA units, each sg13_lv_nmos 10 um / 0.5 um over 0.97 kohm of rppd, the same unit as the reference in lo_bias. The swing falls with frequency as f^2.7 over the band, so the tail grows with the code.

| Tail leg | Units | Switched by | Current |
|---|---|---|---|
| base | 24 | always on | 2.4 mA |
| code[4] | 4 | c4 | 0.4 mA |
| code[5] | 7 | c5 | 0.7 mA |

The switches sit above the legs, so their drop costs headroom and not current. Codes 0 to 15, 16 to 31, 32 to 47 and 48 to 63 get 2.4, 2.8, 3.1 and 3.5 mA.

## Trim bank

Each of the 63 units is a pair of 2.8 um cap_cmim (about 12 fF each) with a 7 um NMOS switch between their bottom plates and its own pair of rhigh bias resistors (0.5 um by 40 um) to the bit's bias node. An inverter between vcm and vss drives the bias node of each bit, so the bottom plates sit at vss while the bit is on and at vcm (about 0.7 V) while it is off. The off plates then swing between about 0.05 V and 1.3 V, which keeps the switch junctions off and the switch within 1.5 V. Bit k has 2^k units. The frequency falls as the code rises.

| Figure | typical | slow_hot | Run |
|---|---|---|---|
| bank capacitance at code 0 | 393 fF | 425 fF | bank_ac bench, schematic |
| step between adjacent codes | 3.665 fF | 4.13 fF | bank_ac bench, schematic |
| lowest Q over the codes at 6 GHz | 79 | 53 | bank_ac bench, schematic |

The lo6g.stress module writes the device_stress measures from the netlists: one behavioural source for each sg13_lv device of the macro, whose node carries its largest gate-source, gate-drain or drain-source voltage.
