# lo6g

lo6g is the 6 GHz local oscillator of a receiver synthesizer, designed at transistor level on the IHP SG13G2 kit. An NMOS cross-coupled pair drives a transformer-coupled class-F tank whose second impedance peak sits near the third harmonic and squares the drain waveform. A 6-bit bank of MIM units on the secondary trims the frequency, a tail of 100 uA units that grows with the code in six binary legs keeps the swing nearly flat across the band, a CML buffer drives the mixer's LO port and a CML divide-by-16 prescaler feeds the trim logic. The trim logic (rtl/lo6g_trim.sv) counts the prescaler's edges against a 50 MHz reference and finds the code nearest 6.000 GHz in one successive-approximation search, and a real-number model (model/lo6g_model.sv), fitted at each corner to transistor runs, stands in for the oscillator in its benches. The pair and the bank are drawn in Magic, and every row of the oscillator is simulated on their extracted netlists. The bank is fed from a spine of gp and gn side by side down its middle, and the series inductance and resistance of its wiring and of the pair's, which extraction cannot see, are estimated from the drawn geometry and simulated in every bench. doc/datasheet.md is the datasheet, with the tester procedure.

```
            iref  en                          code[5:0]
              |    |                              |
        +-----v----v---+  vbt   +---------+  +----v----------+
        |   lo_bias    |------->| lo_pair |  | lo_trim_bank  |
        +--------------+        | pair +  |  | 63 units,     |
         vbn |   vcm |  code[5:0] tail legs|  | fixed MIM     |
             |       |          +--+--+--+-+  +---+-------^---+
             |       |        dp dn|  |gp gn     |       | vcm
             |       |          +--v--v------------v---+
             |       |          | lo_xfmr (lumped)     |
             |       |          | 1.25 nH : 1.07 nH    |
             |       |          +----------+-----------+
             |       |                     | gp gn
             |       +-------------+       +---------------+
             v                     v                       v
       +-----------+         +------------------------------+
       | lo_buffer |--> lop  | lo_prescaler                 |
       +-----------+--> lon  | input, 4 x lo_div2, div_out  |---> div_out (f/16)
                             +------------------------------+
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| iref | in | 100 uA reference current into the macro |
| en | in | enable, CMOS, high is on |
| c0 to c5 | in | trim code, CMOS; the frequency falls as the code rises |
| lop, lon | out | LO drive of the mixer's LO port |
| div_out | out | tank frequency divided by 16, CMOS, for the trim counter |

The trim logic lo6g_trim has the ports clk (the 50 MHz reference), rst_n, start, div_clk (from div_out), code[5:0] (to c0 to c5), done, busy and error (doc/trim_logic.md).

## Results

Each figure below was made by the named bench in the sign-off run `make signoff` (`signoff run signoff/lo6g.toml`) of one CI run of `bash .ci/run` on a clean clone, where lo6g ended in SIGNOFF OPEN with every failure on signoff/pending. The run writes its table to build/signoff/lo6g/spec/table.md. The column Netlist says what was simulated. Core extracted means that lo_pair and lo_trim_bank are their drawn layouts, extracted by Magic with capacitance only, their fingers merged, their resistor segments joined and their nets that only capacitors touch taken out (doc/layout.md), with the wiring inductance and resistance of both feeds estimated from the drawings and put in series (Wiring inductance), while the transformer stays a model and lo_bias, lo_buffer and the prescaler are schematics with wire estimates. signoff's table calls these rows "met on the schematic", and its notes name lo_bias, lo_buffer and the prescaler's cells as the blocks of those runs with no layout. Rows not met stand in signoff/pending with their figures and reasons.

| Row | Limit | Typical | Worst over the five corners | Bench | Netlist |
|---|---|---|---|---|---|
| trim_range_high, frequency at code 0 | at least 6.30 GHz | 6.498 GHz | 6.340 GHz, slow_hot | lo | core extracted |
| trim_range_low, frequency at code 63 | at most 5.70 GHz | 5.432 GHz | 5.649 GHz, fast_cold | lo | core extracted |
| trim_step, largest step | at most 25 MHz | 21.80 MHz | 23.30 MHz, slow_hot | steps | core extracted |
| trim_monotonic, smallest step | at least 0 MHz | 13.13 MHz | 12.70 MHz, fast_cold | steps | core extracted |
| trim_step_mismatch, 8 bank samples at typical | at most 25 MHz | 21.71 to 21.98 MHz | | steps | core extracted |
| trim_monotonic_mismatch, 8 bank samples at typical | at least 0 MHz | 13.08 to 13.13 MHz | | steps | core extracted |
| trimmed_accuracy, \|f - 6.000 GHz\| of the transistors at the code found on the model | at most 20 MHz | 5.94 MHz, code 26 | 5.94 MHz, typical | model | core extracted |
| model_agreement, \|model - transistors\| at eight codes | at most 5 MHz | 0.41 MHz | 0.63 MHz, slow_cold code 12 | model | model, and core extracted |
| drift, -40 C to 85 C after a 27 C trim | at most 60 MHz | 10.97 MHz | 14.10 MHz, slow_cold | drift | core extracted |
| startup, enable to 90 % of the swing | at most 50 ns | | 13.81 ns, slow_cold (its only corner) | startup | core extracted |
| amplitude, codes 0 and 63 | at least 0.6 V | 0.876 V, 0.781 V | 0.621 V, slow_hot code 63 | lo | core extracted |
| device_stress, codes 0 and 63 | at most 1.5 V | 1.247 V | 1.360 V, fast_cold code 63 | lo | core extracted |
| supply_current, code 32 | at most 10 mA | 9.10 mA | typical only | lo | core extracted |
| function_typical and function, codes 0, 32 and 63 | 15.99 to 16.01 | 15.999 to 16.000 | 15.998, slow_hot code 0 | lo | core extracted |
| mixer_drive, codes 0 and 63 | at least 0.5 V | 0.763 V, 0.794 V | 0.666 V, slow_hot code 0 | lo | core extracted |
| phase_noise, Leeson estimate (stretch) | at most -108 dBc/Hz | -118.2 dBc/Hz | -116.2 dBc/Hz, slow_hot | pnoise | core extracted |
| peak_ratio, code 32 (stretch) | 2.7 to 3.3 | 3.046 | 3.026 to 3.066 | tank | core extracted |
| logic_bench, failed checks of the trim logic's bench | exactly 0 | 0 | its only corner | logic | RTL and model |
| logic_reset, outputs unknown after reset | exactly 0 | 0 | its only corner | logic | RTL |
| flow_setup, worst of the slow and fast corners, 5 % derate | at least 0 ns | 0.612 ns, slow | its only corner | flow | routed trim logic |
| flow_hold, as above | at least 0 ns | 0.117 ns, fast | its only corner | flow | routed trim logic |
| flow_violations, routing, antenna and DRC | exactly 0 | 0 | its only corner | flow | routed trim logic |
| amplitude_code_extremes, codes 50 and 54 | at least 0.6 V | 0.808 V, 0.799 V | 0.642 V, slow_hot code 54 | swing_settled | core extracted |
| device_stress_code_extremes, codes 50 and 54 | at most 1.5 V | 1.247 V | 1.361 V, fast_cold code 54 | swing_settled | core extracted |
| device_gate_bulk, codes 0 and 63 | at most 1.65 V | 1.684 V, 1.715 V | 1.962 V, fast_cold code 63 (pending) | lo | core extracted |
| device_junction, codes 0 and 63 | at most 12 V | 1.655 V | 1.854 V, fast_cold code 0 | lo | core extracted |
| code_step_stress, codes 32, 48, 40, 44 | at most 1.5 V | 1.388 V | 1.527 V, fast_cold (pending) | code_steps | core extracted |
| code_step_plate_low, codes 32, 48, 40, 44 | at least -0.2 V | -0.199 V | -0.368 V, fast_cold (pending) | code_steps | core extracted |
| amplitude_settled, codes 0, 32 and 63 | at most 1 % | 0.10 % at code 0 | 0.76 %, slow_hot code 63 | lo | core extracted |
| step_halving, code 0 | at most 1 MHz | | 0.55 MHz, fast_cold (its only corner) | step_halving | core extracted |
| bank_stress, 0.85 V peak on each gate | at most 1.5 V | 1.237 V | 1.359 V, fast_cold code 63 | bank | bank extracted |
| bank_plate_low | at least -0.2 V | 0.264 V | 0.146 V, fast_hot code 63 | bank | bank extracted |
| bank_unit_q, switched capacitance | at least 40 | | 41.1, slow_hot | bank_ac | bank extracted |
| bank_step | at least 3 fF | 3.86 fF | 3.34 fF, fast_cold | bank_ac | bank extracted |
| bank_step_spread | at most 2 % | 0.91 % | 1.02 %, fast_cold | bank_ac | bank extracted |
| prescaler_band_edges, 5.2 and 6.9 GHz | 15.99 to 16.01 | 16.000 | 16.000 | prescaler | schematic |
| prescaler_count, 200 output periods | exactly 0 | 0 | 0 | prescaler | schematic |
| prescaler_count_low_supply, 5.2 GHz at 1.08 V | exactly 0 | | 0, fast_hot (its only corner) | prescaler | schematic |
| prescaler_tail, slow corners | at least 0.16 V | | 0.173 V, slow_cold 6.9 GHz | prescaler | schematic |
| buffer_band_edges, 5.2 and 6.9 GHz | at least 0.55 V | 0.699 V, 0.661 V | 0.602 V, slow_hot 6.9 GHz | buffer | schematic |
| buffer_fast_passives, 6.9 GHz with bcs resistors and MIM | at least 0.55 V | | 0.576 V, slow_hot (its only corner) | buffer | schematic |
| buffer_tail, slow corners | at least 0.16 V | | 0.182 V, slow_hot 5.2 GHz | buffer | schematic |
| bias_vcm | 0.63 to 0.77 V | 0.697 V | 0.671 V slow_cold, 0.735 V fast_hot | bias | schematic |
| bias_tail_unit | 97 to 103 uA | 98.90 uA | 97.32 uA, slow_cold | bias | schematic |
| bias_settle | at most 15 ns | 13.14 ns | 14.72 ns, slow_hot | bias | schematic |

The stress rows read the largest |Vgs|, |Vgd| or |Vds| of every sg13_lv device. Junctions to the bulk are not in them. The gate-bulk peak (device_gate_bulk, against the thin oxide's 1.65 V) and the drain and source to bulk peaks (device_junction, against the 12 V junction breakdown) are figures of their own. The model bench (doc/model.md) fits the model at each corner, compares it with the transistors at eight other codes, runs the trim logic around it in Icarus and runs the transistors at the code that the search finds.

## Drawn core

lo_pair and lo_trim_bank are drawn by layout/core.tcl, which sources layout/pair.tcl and layout/bank.tcl (doc/layout.md). `make core-signoff` runs signoff/lo6g_core.toml, whose last run in `make signoff` gave SIGNOFF PASS.

| Check | lo_pair | lo_trim_bank |
|---|---|---|
| Area | 6,352 um² | 52,862 um² |
| DRC, kit KLayout deck (antennas and density not run) | 0 errors | 0 errors |
| LVS, Magic and netgen | match | match |
| LU.b margin, 20 um less the farthest N+ from a tie | 10.39 um | 13.35 um |
| Smallest wide-metal space margin | 0.38 um, Metal1 | 0.06 um, Metal2 |
| Electromigration margin, allowed less carried (Section 2.15 of the SG13G2 Process Specification) | 0.128 mA at fast_hot code 63 | 6.19 mA at 30 mA peak |

| Row of lo6g_core, extracted block alone | Limit | Typical | Worst over the five corners |
|---|---|---|---|
| bank_c_code0 | at most 422 fF | 397.7 fF | 416.1 fF, slow_hot |
| bank_c_code63 | at least 588 fF | 642.6 fF | 590.8 fF, fast_cold |
| tail_code0 | 1.98 to 2.42 mA | 2.175 mA | 2.047 mA slow_cold, 2.296 mA fast_hot |
| tail_code63 | 3.30 to 4.25 mA | 3.652 mA | 3.383 mA slow_cold, 3.866 mA fast_hot |
| bank_feed_inductance, a side, by AC behind the estimated feed | at most 30 pH | 18.05 pH | 18.10 pH, fast_cold |

The margins come from layout/rule_margins.py (`make layout-rules`), which `make signoff` runs first. The pair's electromigration margin takes the DC currents of its nets at the sign-off run's largest tail, and the bank's the tank's alternating current through its feed, taken against the DC limits (doc/layout.md).

## Wiring inductance

Magic extracts capacitance only, and no field solver is on this machine, so the wiring's inductance is estimated, not extracted. python/lo6g/inductance.py reads a cell's GDS, finds the two nets from their pin labels over the chosen metals and vias, cuts the metal into bars, solves the DC current from one pin to the taps (every unit MIM of the bank, every drain contact of the pair) and back to the other pin, and sums the partial inductances of the bars with those currents: the exact integral over two rectangular bars (Hoer and Love) for near bars, which for a bar with itself is Ruehli's partial self inductance, and Grover's parallel filaments for the rest. The resistance a side is the dissipated power over the current squared, with the kit's typical sheet and cut resistances. tests/test_inductance.py holds it to closed forms within 1 %: a straight bar, two bars in a hairpin, a square loop, a bar's resistance and a via's. `make wiring` writes the figures to build/wiring, and lo_core puts each side's inductance and resistance in series between the transformer and the cell, so every bench of the oscillator, the steps bench's bank and the model's Cbank see them.

| Feed | Metal | Loop | Inductance a side | Resistance a side |
|---|---|---|---|---|
| lo_trim_bank, pins to the 63 unit MIMs (fixed MIM left out) | TopMetal2, TopMetal1, TopVia2 | 36.71 pH | 18.35 pH | 0.330 ohm |
| lo_pair, dp and dn to the drain contacts | Metal1 to Metal4, Via1 to Via3 | 14.14 pH | 7.07 pH | 1.185 ohm |

The estimate leaves out the skin and proximity effects (the current is spread as at DC), the vertical current in the vias, the transformer's own leads and the pair's source side, where only common-mode current flows. Drawn as before, with gp and gn collected at opposite corners, the bank's feed gave 293 pH of loop, 147 pH a side (doc/failures/bank_feed_inductance.md). lo6g_core's row bank_feed_inductance reads the inductance back by AC from the extracted bank behind its feed, and `make inductance-doubled` runs the band's worst corners with both estimates doubled (doc/inductance_doubled.md). There code 0 ran at 6.285 GHz at slow_hot, 15 MHz below the 6.30 GHz of trim_range_high, code 63 at 5.589 GHz at fast_cold, the largest step at 23.4 MHz and the least swing at 0.606 V (slow_hot, code 63), against 6.340 GHz with the estimate as it is. Taken as linear in the inductance, code 0 at slow_hot keeps its 15 MHz of margin up to an estimate about 45 % low and stays in the band up to about 70 % low.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| The bank's off-state bias pulled to vdd instead of vcm, in the schematic and the drawn bank | tests/faults/bank_pullup_to_vdd.patch | bank_stress (lo6g), 1.674 V at fast_cold code 63 in the CI run |
| The tie strips between the tail legs of lo_pair left out | tests/faults/pair_leg_ties_missing.patch | the kit's DRC of lo_pair (LU.b), and `make layout-rules` with lu_b_margin_um below zero (lo6g_core) |
| The bank's spare tile given to bit 0, in the schematic and the drawn bank, so codes 1 and 2 have one capacitance | tests/faults/bank_bit0_two_units.patch | bank_step (lo6g), -0.014 to -0.016 fF at the five corners in the CI run |
| The bank's gn pin at the far end of the spine from gp, so the spine's two strips no longer cancel | tests/faults/bank_gn_fed_far_end.patch | bank_feed_inductance (lo6g_core), 49.6 pH a side by the estimate against 30 pH |
| The search keeps a bit at a count of exactly 3840 | tests/faults/trim_keeps_bit_at_target.patch | logic_bench (lo6g), 1 failed check (exact_target) in the CI run |

Two faults are in circuits, two in the layout and one in the logic. The bank fault moves a figure of the model, since Cbank(code), which the model is fed with, gains no capacitance from code 1 to 2. In `signoff sim signoff/lo6g.toml steps --corner typical --samples 0` on a patched copy of the design before the bank was redrawn, the steps bench's smallest step fell to -0.62 MHz (trim_monotonic). It is caught by the bank's AC bench, at about 20 s a corner, rather than by the steps bench at about 140 s.

## Set-up

On a fresh machine of this kind these two commands do all the set-up. The first runs the main job (netlists, the drawn core and its extraction, stress measures, the rule margins and both sign-off runs), and the second passes the tests.

```
make signoff
make test
```

CI runs `bash .ci/run`, which installs what it uses, runs `make test` and `make signoff`, and prints signoff/pending. `make signoff` fails unless lo6g ends in SIGNOFF OPEN or PASS and lo6g_core in SIGNOFF PASS or OPEN, since signoff itself exits non-zero on FAIL. Only SIGNOFF PASS is signed off.

## Runs outside CI

| Target | What it runs | Results |
|---|---|---|
| `make sweeps` | swing_settled at all 64 codes at slow_hot and fast_cold | doc/sweeps, with the core extracted |
| `make crossings` | the shorter block benches and the steps bench at four crossing corners | doc/crossings, with the core extracted, and the repairs of its first run's misses |
| `make inductance-doubled` | the lo and steps benches at slow_hot and fast_cold with the estimated wiring inductance of both feeds doubled | doc/inductance_doubled.md, with the core extracted |
| `make wiring` | the wiring inductance and resistance of the bank's and the pair's feeds from their GDS | build/wiring |
| `make core-signoff` | signoff/lo6g_core.toml alone | build/signoff/lo6g_core |
| `make layout-images` | the layout views | doc/layout |
| `make views` | the LEFs of lo_pair and lo_trim_bank, checked against their schematics' ports | build/layout |
| `make datasheet-plots` | the datasheet's plots from the last `make signoff` run folder | doc/datasheet |

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 kit under $PDK_ROOT | device models, xschem symbols, Magic technology, KLayout DRC deck and layer table |
| ngspice 45 | every bench |
| xschem | netlists of the leaf schematics into build/xschem |
| Magic 8.3 | the drawn core (layout/core.tcl), its GDS and its extraction |
| KLayout's Python module in $PYTHON_EXE | the rule margins (layout/rule_margins.py) and the layout views |
| Python 3 with numpy, pytest | the lo6g package (tank extraction, bank budget, stress measures, netlist reduction, the coupled-tank fit, the model, logic and flow benches) and its tests |
| Icarus Verilog 13 | the trim logic's bench and reset test, and the search in the model bench |
| OpenROAD flow scripts in $FLOW_HOME, with Yosys and OpenROAD | the trim logic from RTL to a routed layout, and its timing at the slow and fast corners (flow/README.md) |
| matplotlib, installed by the plot targets | the sweep plot and the datasheet's plots |
| GNU make, patch | the build and the planted faults |
| signoff | the project's sign-off, which the project needs and does not contain. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on signoff/pending |

## CPU time

The seconds below are those of each run in the CI run of `bash .ci/run` on a clean clone, from its deck to its log (for the steps and model benches, the CPU seconds that they record for their ngspice runs). Eight single-threaded runs shared eight cores, so they are close to, and somewhat above, CPU seconds. The flow bench runs OpenROAD on up to four threads, and its figure is wall time. The whole CI run, tests, netlists, the drawn core, the planted faults and both sign-off runs included, took 25 minutes of wall time and 176 CPU minutes (10,408 s user and 126 s system, measured with /usr/bin/time around `.ci/run`), within the budget of about 200 CPU minutes, and a 2-core machine would need about 90 minutes. A second CI run, after a change to the reduction's code that left its netlists the same to the byte, gave every figure the same and took 25 minutes of wall time and 178 CPU minutes (10,564 s user and 117 s system). A third CI run, after a change to documents alone, gave every figure the same and took 32 minutes of wall time and 228 CPU minutes (13,506 s user and 157 s system, measured with the shell's time), over the budget. Its lo runs took 1.39 times their time in the table and its prescaler runs 1.07 times, with no deck changed. The CI run before took 404 CPU minutes, because the redrawn bank's resistor bodies reached every simulation as floating nets. The reduction now takes them out exactly (doc/failures/extracted_floating_nets.md). lo6g_core, its faults included, takes under 1 minute.

| Bench | Runs | One run at typical | All runs |
|---|---|---|---|
| lo, 44 ns at 2 ps from enable, then 11 ns at 0.8 ps from a kick | 15 | 161 to 181 s | 2,631 s |
| model, bank AC at three frequencies, tank AC and fifteen 7.5 ns kicked runs a corner, and the search in Icarus | 5 | 446 s | 2,251 s |
| steps, 64-code AC of the bank at three frequencies and four 7.5 ns kicked runs a corner, 8 mismatch samples | 13 | 134 to 152 s | 1,871 s |
| prescaler, 200 output periods | 11 | 109 to 113 s | 1,284 s |
| drift, six 7.5 ns runs | 3 | 167 s | 499 s |
| swing_settled, 16 ns at 2 ps | 10 | 44 to 45 s | 418 s |
| code_steps, 32 ns at 2 ps | 5 | 83 s | 407 s |
| bank | 10 | 13 to 14 s | 134 s |
| flow, the trim logic through the OpenROAD flow, wall time | 1 | | 122 s |
| step_halving, fast_cold | 1 | | 121 s |
| bank_ac, 64 AC points | 5 | 26 s | 121 s |
| startup, slow_cold | 1 | | 96 s |
| buffer | 11 | 3 to 5 s | 45 s |
| tank, two AC sweeps | 5 | 5 s | 25 s |
| pnoise | 5 | 3 s | 15 s |
| bias | 5 | 2 s | 8 s |
| logic, the trim logic's bench at five corners' parameters and its reset test | 1 | | 7 s |
| Total of the benches | 107 | | 10,056 s, 168 minutes |

The three planted faults of lo6g took 79 s of wall time on top.

## Repository

| Folder | Holds |
|---|---|
| xschem | leaf schematics (lo_trim_bank.sch is written by make_trim_bank.py) |
| spice | the levels above the leaves and the transformer model |
| layout | the Magic scripts of the drawn core, its extraction set-up, the rule margins with the currents they take, and the layout views |
| benches | ngspice decks, the mixer model, and the trim logic's Icarus testbenches |
| python/lo6g | tank extraction, bank budget, stress measures, netlist reduction, the wiring inductance estimate, the coupled-tank fit, the steps, model, logic and flow benches, and the datasheet's plots |
| rtl | the trim logic |
| model | the real-number model of the oscillator |
| flow | the OpenROAD flow's configuration and constraints for the trim logic |
| signoff | the sign-off configurations, the locked limits and the pending list |
| tests | pytest cases, tests/cases, tests/faults |
| doc | the datasheet and its plots (doc/datasheet), block notes, the model and the trim logic, the drawn core, the design review, the design failure notes, the 64-code sweeps (doc/sweeps), the crossing runs (doc/crossings) and the run with the wiring inductance doubled |
