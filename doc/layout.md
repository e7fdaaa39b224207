# Drawn core

The drawn core is lo_pair and lo_trim_bank, drawn in Magic by layout/core.tcl together with lo_bank_unit, a single bank tile with its share of the buses that is extracted alone. `make layout` writes build/layout/*.gds in about 5 s. Each GDS is written in a Magic session of its own, and layout/fix_gds.py adds the EXTBlock and nSD markers that Magic leaves off the rhigh and rppd resistors. The sizes in core.tcl are those of xschem/lo_pair.sch and xschem/make_trim_bank.py. The transformer stays a model, and only capacitance is extracted.

| Cell | Size | Area | View |
|---|---|---|---|
| lo_pair | 46.7 um x 134.8 um | 6,287 um² | doc/layout/lo_pair.png |
| lo_trim_bank | 274.8 um x 350.6 um | 96,350 um² | doc/layout/lo_trim_bank.png |
| lo_bank_unit | 14.3 um x 49.6 um | 707 um² | doc/layout/lo_bank_unit.png |

The views are written by `make layout-images` (layout/snapshots.py, KLayout with the kit's layer colours).

## lo_pair

The two pair devices share one row of 30 fingers of 2 um in the order A BB AA ... AA B, so that each has 15 fingers and both centroids lie within 0.03 um of the middle. A dummy finger on a diffusion of its own closes each end, with its gate, source and drain on vss and a substrate tie beside it. The strips between fingers alternate drain and tail. A's gates are joined over the row and B's under it, and the drains leave on Metal3 to dp on the left and dn on the right. The primary MIM sits above the pair with nothing below its plates but Metal5.

The base leg and the six switched legs stand in one column under the pair, centred on its axis. The tail runs down the axis on Metal4, vbt runs on Metal4 at the right, and each switch's gate leaves to the left as its code bit. A substrate tie strip crosses the column above every leg and joins the vss rails at both sides, which carry a tie every 15 um.

## lo_trim_bank

The bank is an array of identical tiles, each a unit of the schematic: two 3.10 um cap_cmim, the 16 um switch in four fingers between their bottom plates, and the two rhigh resistors (0.5 um by 40 um) from the plates down to the bit's bias line. The 64 inner tiles form 4 rows of 16 in a ring of 44 dummy tiles, whose plates, gate and resistors are all on vss. Bit k has 2^k tiles, placed point-symmetric about the centre so that no bit sits at one edge, and the one spare inner tile is a dummy.

| Row (top first) | Bits by column |
|---|---|
| 3 | 4 5 3 5 4 5 2 5 2 5 4 5 3 5 4 5 |
| 2 | 5 4 5 3 5 4 5 spare 5 1 5 4 5 3 5 4 |
| 1 | 4 5 3 5 4 5 1 5 0 5 4 5 3 5 4 5 |
| 0 | 5 4 5 3 5 4 5 2 5 2 5 4 5 3 5 4 |

Odd columns are mirrored. The top plates rise to a TopMetal2 bus over and under each row of MIMs, collected on the left for gp and on the right for gn. The bus over a row runs beside the next row's channel and takes the tile's side with three switch strips, so gp and gn take turns over the rows, and every bit but bit 0 has as many units facing each way. The extracted bank has 118.9 fF from gp and 118.2 fF from gn to every net but the other (signoff extract, lo_trim_bank). Under each row a channel carries the bias and gate lines of all bits on Metal3 and vss, and the inverters of the six bits stand at the left. The fixed MIM is centred above the array. Every unit's two plates carry labels with the schematic's names (plate_p5_3 and so on) on their Metal5 stacks, so that benches and stress measures reach them in the extracted netlist.

Within a tile, the switch's diffusion strips of plate_p are contacted in their upper half and those of plate_n in their lower half, so their Metal1 faces only over the 0.72 um of the generator's middle contacts. No Metal1 to Metal4 lies under or within 0.6 um of any MIM in either cell (a KLayout count of the GDS). Substrate tie lines run between all tiles, and each carries a Metal5 shield, 0.4 um wide and 0.4 um from the bottom plates on both sides, tied to it through a stack. Without the shields the plates of neighbouring tiles coupled by 0.2 fF, and a bit's step depended on the state of the bits beside it (doc/failures/bank_plate_coupling.md).

## Sign-off

signoff/lo6g_core.toml (kind analog) runs DRC, LVS and extraction of both cells and the rows below on each block alone at the five corners of lo6g.limits.toml. `make core-signoff` builds the netlists and the GDS and runs it. Its last run gave SIGNOFF PASS, faults included.

| Check | lo_pair | lo_trim_bank |
|---|---|---|
| DRC, kit KLayout deck (antennas and density not run) | 0 errors | 0 errors |
| LVS, Magic and netgen | match | match |
| Extracted wiring capacitance, all nets | 199.3 fF | 5,719 fF |

The extracted pair has 11.4 fF on dp and 11.8 fF on dn, and 6.60 fF on gp and 6.66 fF on gn (signoff extract, lo_pair).

### Netlist simulated

Magic extracts every finger as a device of its own, which made the oscillator's runs about ten times slower than the schematic's (doc/failures/finger_netlists.md). `make reduced` takes Magic's netlists (layout/core_extract.toml), drops the dummies whose terminals all sit on vss and merges each device's fingers into one device with ng fingers and the summed junction areas and perimeters, keeping every capacitor (python/lo6g/reduce.py). Both configurations simulate these netlists through their `extracted` key, and signoff matches them against the schematics. The merged switches read less drain capacitance than Magic's per-finger netlist, 383.8 fF against 403.9 fF for the whole bank at code 0 and typical before the last resize, and the same at code 63.

### Unit tile

benches/core_unit_ac.spice drives one tile between gp and gn at 6 GHz with its switch on (gate at vdd, bias at 0) or off (gate at 0, bias at 0.7 V). The extracted figures come from `signoff sim layout/bank_unit.toml unit --at state=0,1`, which simulates Magic's per-finger netlist of the tile, the schematic ones from the same run with `--schematic`. The Q of the extracted unit is higher because its resistors are not extracted, so only capacitance compares.

| Corner | Off, extracted | Off, schematic | On, extracted | On, schematic | Step, extracted | Step, schematic |
|---|---|---|---|---|---|---|
| typical | 5.28 fF | 3.31 fF | 8.94 fF | 7.45 fF | 3.66 fF | 4.15 fF |
| slow_cold | 5.48 fF | 3.46 fF | 9.65 fF | 8.17 fF | 4.18 fF | 4.71 fF |
| fast_hot | 5.06 fF | 3.15 fF | 8.22 fF | 6.73 fF | 3.15 fF | 3.59 fF |

At typical the tile adds 2.0 fF off and 1.5 fF on. About 1.3 fF of both is the tile's share of the two buses (0.70 fF from gp to gn and about 1.1 fF from each bus to the substrate). The rest of the off excess is the coupling of the two plates to each other (0.73 fF), to the substrate and to the gate line, which all sit across the off switch.

### Bank and tail

benches/core_bank.spice measures the bank's differential capacitance at 6 GHz with its vcm from lo_bias, and benches/core_pair.spice the pair's tail current from lo_bias's vbt with drains and gates at vdd. The extracted figures are from `make core-signoff`, the schematic ones from `signoff sim signoff/lo6g_core.toml bank --at code=0,63 --schematic`.

| Corner | Code 0, extracted | Code 0, schematic | Code 63, extracted | Code 63, schematic |
|---|---|---|---|---|
| typical | 406.6 fF | 289.5 fF | 656.2 fF | 550.7 fF |
| slow_cold | 425.1 fF | 306.2 fF | 709.3 fF | 603.9 fF |
| slow_hot | 426.5 fF | 307.8 fF | 709.5 fF | 604.0 fF |
| fast_cold | 386.1 fF | 270.8 fF | 602.7 fF | 497.2 fF |
| fast_hot | 387.2 fF | 272.0 fF | 602.9 fF | 497.4 fF |

The extracted bank is about 117 fF above its schematic at code 0 and 106 fF at code 63, 63 units times the tile's excess plus wiring outside the units. The bank was therefore sized on the extracted netlist, with 3.10 um unit MIMs, a 16 um switch and a 7.30 um fixed MIM, so that the extracted bank gives the capacitance that the schematic bank sized on the schematic had given (about 403 fF at code 0 and 658 fF at code 63 at typical, wiring estimates included). The rows bank_c_code0 (at most 428 fF) and bank_c_code63 (at least 588 fF) hold it there.

| Corner | Tail, code 0 | Tail, code 63 |
|---|---|---|
| typical | 2.175 mA | 3.652 mA |
| slow_cold | 2.047 mA | 3.383 mA |
| slow_hot | 2.078 mA | 3.388 mA |
| fast_cold | 2.258 mA | 3.806 mA |
| fast_hot | 2.296 mA | 3.866 mA |

The tail currents are the same on the extracted and the schematic pair, since the operating point sees no capacitance and no wire resistance is extracted. The rows allow 1.98 to 2.42 mA at code 0 and 3.30 to 4.25 mA at code 63.

### Rule margins

`make layout-rules` runs layout/rule_margins.py on both GDS files and fails on a negative margin. `make signoff` runs it first.

| Margin | lo_pair | lo_trim_bank |
|---|---|---|
| LU.b, 20 um less the farthest N+ from a tie | 10.39 um | 13.35 um |
| Wide Metal1 space less the rule | 0.38 um | 3.38 um |
| Wide Metal2 space less the rule | 3.37 um | 0.06 um |
| Wide Metal3 space less the rule | no wide line near another | 3.06 um |
| Wide Metal5 space less the rule | 5.93 um | 0.16 um |

No TopMetal2 line is wider than 5 um, so TM2.bR has nothing to measure. An earlier version of the script checked the space from each wide line with KLayout's shielding on, and since every wide line is also part of the layer it measures against, a wide neighbour hid behind its own copy. It then missed every pair of wide lines, such as a bottom plate beside a shield, and printed larger margins than these (tests/test_rule_margins.py, test_two_wide_lines_side_by_side).

## Planted fault

tests/faults/pair_leg_ties_missing.patch leaves out the tie strips between the tail legs of lo_pair, so that only the rails at both sides tie the substrate under the legs. The kit's deck then finds 9 LU.b errors in lo_pair, and `make layout-rules` reports lu_b_margin_um at -3.73 um. Both entries in signoff/lo6g_core.toml catch it.

## Not covered

Wire resistance, antennas and the density rules are not checked, and lo6g_core simulates no mismatch (the mismatch samples of the steps bench in lo6g run on the extracted core). The salicided diffusion that the staggered switch contacts leave uncontacted adds about 1.5 ohm to each switch, estimated by hand and not extracted.
