# Drawn core

The drawn core is lo_pair and lo_trim_bank, drawn in Magic by layout/core.tcl, which sources layout/bank.tcl and layout/pair.tcl, together with lo_bank_unit, a single bank tile with its share of the buses that is extracted alone. `make layout` writes build/layout/*.gds in about 5 s. Each GDS is written in a Magic session of its own, and layout/fix_gds.py adds the EXTBlock and nSD markers that Magic leaves off the rhigh and rppd resistors. The sizes in bank.tcl and pair.tcl are those of xschem/lo_pair.sch and xschem/make_trim_bank.py. The transformer stays a model, and only capacitance is extracted.

| Cell | Size | Area | View |
|---|---|---|---|
| lo_pair | 46.7 um x 136.1 um | 6,352 um² | doc/layout/lo_pair.png |
| lo_trim_bank | 289.8 um x 182.4 um | 52,862 um² | doc/layout/lo_trim_bank.png |
| lo_bank_unit | 14.3 um x 22.9 um | 327 um² | doc/layout/lo_bank_unit.png |

The views are written by `make layout-images` (layout/snapshots.py, KLayout with the kit's layer colours).

## lo_pair

The two pair devices share one row of 30 fingers of 2 um in the order A BB AA ... AA B, so that each has 15 fingers and both centroids lie within 0.03 um of the middle. A dummy finger on a diffusion of its own closes each end, with its gate, source and drain on vss and a substrate tie beside it. The strips between fingers alternate drain and tail. A's gates are joined over the row and B's under it, and the drains leave on Metal3 to dp on the left and dn on the right. The primary MIM sits above the pair with nothing below its plates but Metal5.

The base leg and the six switched legs stand in one column under the pair, centred on its axis. The tail runs down the axis on Metal4, vbt runs on Metal4 at the right, and each switch's gate leaves to the left as its code bit. A substrate tie strip crosses the column above every leg and joins the vss rails at both sides, which carry a tie every 15 um.

Each drain strip rises to its Metal3 bar through a column of four Via1 and three Via2 cuts, and each tail strip rises to the Metal4 tail bar through three cuts on every level, on landings no wider than the cuts. With one cut a level the stacks put 2.98 ohm a side between dp or dn and the contacts, which lowered the tank's Q, and the several cuts bring it to 1.19 ohm (README, "Wiring inductance"). Each tail strip sits between an A finger and a B finger, so only common-mode current crosses the tail stacks.

Every wire and cut on the tail's path is sized for 4.25 mA, the bound of row tail_code63, at 80 % of its limit in the SG13G2 Process Specification, Section 2.15 (11 years at 105 C). The drain bars are 1.33 um of Metal3 along the row and 2 um to the exits, the tail bar widens to 1.07 um of Metal4 with the current it gathers, the axis run narrows from 2.66 um to 0.3 um as the legs take their shares, and the via groups have 2 to 12 cuts. The resistors' vss heads feed a Metal2 spine to the vss pin at the left edge beside the base leg.

## lo_trim_bank

The bank is an array of identical tiles, each a unit of the schematic: two 3.10 um cap_cmim, the 16.5 um switch in four fingers between their bottom plates, and the two rhigh bias resistors from the plates down to the bit's bias line. Each resistor is three straight segments of 0.5 um by 13.33 um, joined at alternate ends on Metal2, which LVS counts as the schematic's 40 um, so the tile is 30 um tall rather than the 57 um that one straight resistor set. The 64 inner tiles form 4 rows of 16 in a ring of 44 dummy tiles, whose plates, gate and resistors are all on vss. Bit k has 2^k tiles, placed point-symmetric about the centre so that no bit sits at one edge, and the one spare inner tile is a dummy.

| Row (top first) | Bits by column |
|---|---|
| 3 | 4 5 3 5 4 5 2 5 2 5 4 5 3 5 4 5 |
| 2 | 5 4 5 3 5 4 5 spare 5 1 5 4 5 3 5 4 |
| 1 | 4 5 3 5 4 5 1 5 0 5 4 5 3 5 4 5 |
| 0 | 5 4 5 3 5 4 5 2 5 2 5 4 5 3 5 4 |

Odd columns are mirrored, and the array is split between columns 7 and 8 by a 20.6 um gap that holds the feed. The top plates rise to a TopMetal2 bus over and under each row of MIMs, and each half row's two buses run to a spine in the gap: gp and gn as two strips of TopMetal2, 4.9 um wide and 2 um apart, from the pins side by side at the top edge down to the lowest row. A half row's bus of the near strip's net joins it directly, and the other crosses under the near strip on a TopMetal1 bridge with a TopVia2 at each end, so every unit's current goes out and comes back along paired lines. The bus over a row takes the tile's side with three switch strips, so gp and gn take turns over the rows, and every bit but bit 0 has as many units facing each way. The extracted bank has 97.1 fF from gp and 98.7 fF from gn to every net but the other (signoff extract, lo_trim_bank). Under each row a channel carries the bias and gate lines of all bits on Metal3 and vss, and the inverters of the six bits stand at the left, three beside row 1 and three beside row 2, clear of the channels. The fixed MIM, 6.50 um, sits under the spine in the top row of dummies, its top plate on gp and its bottom plate's tab on gn. Every unit's two plates carry labels with the schematic's names (plate_p5_3 and so on) on their Metal5 stacks, so that benches and stress measures reach them in the extracted netlist.

Within a tile, the switch's diffusion strips of plate_p are contacted in their upper half and those of plate_n in their lower half, so their Metal1 faces only over the 0.72 um of the generator's middle contacts. No Metal1 to Metal4 lies under or within 0.6 um of any MIM in either cell (a KLayout count of the GDS). Substrate tie lines run between all tiles, and each carries a Metal5 shield, 0.4 um wide and 0.4 um from the bottom plates on both sides, tied to it through a stack. Without the shields the plates of neighbouring tiles coupled by 0.2 fF, and a bit's step depended on the state of the bits beside it (doc/failures/bank_plate_coupling.md).

## Sign-off

signoff/lo6g_core.toml (kind analog) runs DRC, LVS and extraction of both cells and the rows below on each block alone at the five corners of lo6g.limits.toml. `make core-signoff` builds the netlists and the GDS and runs it. Its last run gave SIGNOFF PASS, faults included.

| Check | lo_pair | lo_trim_bank |
|---|---|---|
| DRC, kit KLayout deck (antennas and density not run) | 0 errors | 0 errors |
| LVS, Magic and netgen | match | match |
| Extracted wiring capacitance, all nets | 213.2 fF | 5,596 fF |

The extracted pair has 16.7 fF on dp and 18.1 fF on dn, and 7.30 fF on gp and 7.36 fF on gn (signoff extract, lo_pair). dn has 1.4 fF more than dp, mostly to the tail, where the Metal4 axis run crosses dn's bar.

### Netlist simulated

Magic extracts every finger as a device of its own, which made the oscillator's runs about ten times slower than the schematic's (doc/failures/finger_netlists.md). `make reduced` takes Magic's netlists (layout/core_extract.toml), drops the dummies whose terminals all sit on vss and merges each device's fingers into one device with ng fingers and the summed junction areas and perimeters, joins each bias resistor's segments into one resistor, sums the capacitors between the same two nets and takes out, by the star-mesh transform, each net that only capacitors touch (python/lo6g/reduce.py). That last step is exact, and it keeps the resistor bodies that Magic writes as nets of their own out of the matrix (doc/failures/extracted_floating_nets.md). Both configurations simulate these netlists through their `extracted` key, and signoff matches them against the schematics. The merged switches read less drain capacitance than Magic's per-finger netlist, 383.8 fF against 403.9 fF for the whole bank at code 0 and typical before the last resize, and the same at code 63.

### Unit tile

benches/core_unit_ac.spice drives one tile between gp and gn at 6 GHz with its switch on (gate at vdd, bias at 0) or off (gate at 0, bias at 0.7 V). The extracted figures come from `signoff sim layout/bank_unit.toml unit --at state=0,1`, which simulates Magic's per-finger netlist of the tile, the schematic ones from the same run with `--schematic`. The Q of the extracted unit is higher because its resistors are not extracted, so only capacitance compares.

| Corner | Off, extracted | Off, schematic | On, extracted | On, schematic | Step, extracted | Step, schematic |
|---|---|---|---|---|---|---|
| typical | 5.20 fF | 3.35 fF | 8.94 fF | 7.45 fF | 3.74 fF | 4.10 fF |
| slow_cold | 5.38 fF | 3.51 fF | 9.66 fF | 8.17 fF | 4.28 fF | 4.66 fF |
| fast_hot | 5.00 fF | 3.19 fF | 8.22 fF | 6.73 fF | 3.22 fF | 3.55 fF |

At typical the tile adds 1.8 fF off and 1.5 fF on. Most of both is the tile's share of the two buses, and the rest of the off excess is the coupling of the plates to each other, to the substrate and to the gate line, which all sit across the off switch. Both are of the tile as drawn now, with its three resistor segments and its 16.5 um switch.

### Bank and tail

benches/core_bank.spice measures the bank's differential capacitance at 6 GHz with its vcm from lo_bias, and benches/core_pair.spice the pair's tail current from lo_bias's vbt with drains and gates at vdd. The extracted figures are from `signoff sim signoff/lo6g_core.toml bank --at code=0,63` at the five corners, the schematic ones from the same run with `--schematic`.

| Corner | Code 0, extracted | Code 0, schematic | Code 63, extracted | Code 63, schematic |
|---|---|---|---|---|
| typical | 397.7 fF | 275.8 fF | 642.5 fF | 534.0 fF |
| slow_cold | 415.8 fF | 292.3 fF | 694.1 fF | 585.5 fF |
| slow_hot | 416.1 fF | 292.3 fF | 694.2 fF | 585.7 fF |
| fast_cold | 378.8 fF | 258.9 fF | 590.8 fF | 482.2 fF |
| fast_hot | 378.6 fF | 258.4 fF | 590.9 fF | 482.4 fF |

The extracted bank is about 122 fF above its schematic at code 0 and 109 fF at code 63, 63 units times the tile's excess plus the wiring outside the units. The bank was sized on the extracted netlist with the feed's estimated inductance in (README, "Wiring inductance"), with 3.10 um unit MIMs, a 16.5 um switch and a 6.50 um fixed MIM, so that both ends of the band keep 15 MHz of margin at every corner. The rows bank_c_code0 (at most 422 fF) and bank_c_code63 (at least 588 fF) hold it there.

| Corner | Tail, code 0 | Tail, code 63 |
|---|---|---|
| typical | 2.175 mA | 3.652 mA |
| slow_cold | 2.047 mA | 3.383 mA |
| slow_hot | 2.078 mA | 3.388 mA |
| fast_cold | 2.258 mA | 3.806 mA |
| fast_hot | 2.296 mA | 3.866 mA |

The tail currents are the same on the extracted and the schematic pair, since the operating point sees no capacitance and no wire resistance is extracted. The rows allow 1.98 to 2.42 mA at code 0 and 3.30 to 4.25 mA at code 63.

### Rule margins

`make layout-rules` runs layout/rule_margins.py on both GDS files with the currents of layout/currents.toml and fails on a negative margin. `make signoff` runs it first.

| Margin | lo_pair | lo_trim_bank |
|---|---|---|
| LU.b, 20 um less the farthest N+ from a tie | 10.39 um | 13.35 um |
| Wide Metal1 space less the rule | 0.38 um | 3.38 um |
| Wide Metal2 space less the rule | 3.37 um | 0.06 um |
| Wide Metal3 space less the rule | 0.54 um | 0.86 um |
| Wide Metal5 space less the rule | 5.93 um | 0.16 um |
| Electromigration, allowed less carried | 0.128 mA, a Metal1 strip of leg 4 | 6.19 mA, a TopVia2 of a bridge |

No TopMetal2 line is wider than 5 um, so TM2.bR has nothing to measure. An earlier version of the script checked the space from each wide line with KLayout's shielding on, and since every wide line is also part of the layer it measures against, a wide neighbour hid behind its own copy. It then missed every pair of wide lines, such as a bottom plate beside a shield, and printed larger margins than these (tests/test_rule_margins.py, test_two_wide_lines_side_by_side).

The pair's electromigration margin takes the DC currents of its nets at fast_hot code 63, 3.866 mA of tail (row tail_code63) shared over the legs by a run of the pair's deck with a 0 V source in each leg. The script solves the current through each net's metal and cuts from the terminals' currents and holds each cross-section and each group of cuts to its limit. Every wire, cut and contact is at least 27 % below its limit, where the first drawing was 2.5 mA over, in a Metal1 rail. The bank carries the tank's alternating current only, at most about 29 mA peak through its pins at fast_cold code 63. Its margin takes 30 mA against the DC limits, which holds an alternating current to more than it needs, spread over the feed as python/lo6g/inductance.py spreads it. The worst place is the single TopVia2 at the end of each bridge, which carries an eighth of the bank's current.

## Planted faults

tests/faults/pair_leg_ties_missing.patch leaves out the tie strips between the tail legs of lo_pair, so that only the rails at both sides tie the substrate under the legs. The kit's deck then finds 9 LU.b errors in lo_pair, and `make layout-rules` reports lu_b_margin_um at -3.73 um. Both entries in signoff/lo6g_core.toml catch it.

tests/faults/bank_gn_fed_far_end.patch puts the bank's gn pin at the bottom end of the spine, far from gp, so that both strips carry their currents the same way. The estimate rises from 18.3 pH to 49.6 pH a side, and the row bank_feed_inductance of lo6g_core (at most 30 pH) catches it.

## Not covered

Antennas and the density rules are not checked, wire resistance is estimated only on the two feeds (README, "Wiring inductance"), and lo6g_core simulates no mismatch (the mismatch samples of the steps bench in lo6g run on the extracted core). The salicided diffusion that the staggered switch contacts leave uncontacted adds about 1.5 ohm to each switch, estimated by hand and not extracted.
