# lo6g

lo6g is the 6 GHz local oscillator of a receiver synthesizer, designed at transistor level on the IHP SG13G2 kit. An NMOS cross-coupled pair drives a transformer-coupled class-F tank whose second impedance peak sits near the third harmonic and squares the drain waveform. A 6-bit bank of MIM units on the secondary trims the frequency, a tail of 100 uA units that grows with the code in six binary legs keeps the swing nearly flat across the band, a CML buffer drives the mixer's LO port and a CML divide-by-16 prescaler feeds the trim counter. The pair and the bank are drawn in Magic, and every row of the oscillator is simulated on their extracted netlists.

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

## Results

Each figure below was made by the named bench in the sign-off run `make signoff` (`signoff run signoff/lo6g.toml`), which writes its table to build/signoff/lo6g/spec/table.md. The column Netlist says what was simulated. Core extracted means that lo_pair and lo_trim_bank are their drawn layouts, extracted by Magic with capacitance only and their fingers merged (doc/layout.md), while the transformer stays a model and lo_bias, lo_buffer and the prescaler are schematics with wire estimates. signoff's table calls these rows "met on the schematic", and its notes name lo_bias, lo_buffer and the prescaler's cells as the blocks of those runs with no layout. Rows not met stand in signoff/pending with their figures and reasons.

| Row | Limit | Typical | Worst over the five corners | Bench | Netlist |
|---|---|---|---|---|---|
| trim_range_high, frequency at code 0 | at least 6.30 GHz | 6.521 GHz | 6.362 GHz, slow_hot | lo | core extracted |
| trim_range_low, frequency at code 63 | at most 5.70 GHz | 5.454 GHz | 5.667 GHz, fast_cold | lo | core extracted |
| trim_step, largest step | at most 25 MHz | 21.88 MHz | 23.16 MHz, slow_hot | steps | core extracted |
| trim_monotonic, smallest step | at least 0 MHz | 13.12 MHz | 12.79 MHz, fast_hot | steps | core extracted |
| trim_step_mismatch, 8 bank samples at typical | at most 25 MHz | 21.78 to 21.96 MHz | | steps | core extracted |
| trim_monotonic_mismatch, 8 bank samples at typical | at least 0 MHz | 13.06 to 13.14 MHz | | steps | core extracted |
| drift, -40 C to 85 C after a 27 C trim | at most 60 MHz | 9.49 MHz | 10.58 MHz, slow_cold | drift | core extracted |
| startup, enable to 90 % of the swing | at most 50 ns | | 13.22 ns, slow_cold (its only corner) | startup | core extracted |
| amplitude, codes 0 and 63 | at least 0.6 V | 0.990 V, 0.949 V | 0.744 V, slow_hot code 63 | lo | core extracted |
| device_stress, codes 0 and 63 | at most 1.5 V | 1.240 V | 1.356 V, fast_cold code 63 | lo | core extracted |
| supply_current, code 32 | at most 10 mA | 8.45 mA | typical only | lo | core extracted |
| function_typical and function, codes 0, 32 and 63 | 15.99 to 16.01 | 15.999 to 16.000 | 15.995, slow_hot code 0 | lo | core extracted |
| mixer_drive, codes 0 and 63 | at least 0.5 V | 0.742 V, 0.772 V | 0.673 V, slow_hot code 0 | lo | core extracted |
| phase_noise, Leeson estimate (stretch) | at most -108 dBc/Hz | -119.7 dBc/Hz | -117.6 dBc/Hz, slow_hot | pnoise | core extracted |
| peak_ratio, code 32 (stretch) | 2.7 to 3.3 | 3.142 | 3.123 to 3.163 | tank | core extracted |
| amplitude_code_extremes, codes 21 and 55 | at least 0.6 V | 0.949 V, 0.931 V | 0.751 V, slow_hot code 55 | swing_settled | core extracted |
| device_stress_code_extremes, codes 21 and 55 | at most 1.5 V | 1.241 V | 1.357 V, fast_cold code 55 | swing_settled | core extracted |
| device_gate_bulk, codes 0 and 63 | at most 1.65 V | 1.811 V | 2.070 V, fast_cold code 63 (pending) | lo | core extracted |
| device_junction, codes 0 and 63 | at most 12 V | 1.709 V | 1.922 V, fast_cold code 63 | lo | core extracted |
| code_step_stress, codes 32, 48, 40, 44 | at most 1.5 V | 1.387 V | 1.525 V, fast_cold (pending) | code_steps | core extracted |
| code_step_plate_low, codes 32, 48, 40, 44 | at least -0.2 V | -0.241 V | -0.392 V, fast_cold (pending) | code_steps | core extracted |
| amplitude_settled, codes 0, 32 and 63 | at most 1 % | 0.18 % at code 0 | 0.37 %, slow_hot code 0 | lo | core extracted |
| step_halving, code 0 | at most 1 MHz | | 0.58 MHz, fast_cold (its only corner) | step_halving | core extracted |
| bank_stress, 0.85 V peak on each gate | at most 1.5 V | 1.234 V | 1.358 V, fast_cold code 63 | bank | bank extracted |
| bank_plate_low | at least -0.2 V | 0.257 V | 0.131 V, fast_hot code 63 | bank | bank extracted |
| bank_unit_q, switched capacitance | at least 40 | | 40.4, slow_hot | bank_ac | bank extracted |
| bank_step | at least 3 fF | 3.94 fF | 3.40 fF, fast_hot | bank_ac | bank extracted |
| bank_step_spread | at most 2 % | 0.71 % | 0.79 %, fast_hot | bank_ac | bank extracted |
| prescaler_band_edges, 5.2 and 6.9 GHz | 15.99 to 16.01 | 16.000 | 16.000 | prescaler | schematic |
| prescaler_count, 200 output periods | exactly 0 | 0 | 0 | prescaler | schematic |
| prescaler_tail, slow corners | at least 0.16 V | | 0.173 V, slow_cold 6.9 GHz | prescaler | schematic |
| buffer_band_edges, 5.2 and 6.9 GHz | at least 0.55 V | 0.677 V, 0.631 V | 0.578 V, slow_hot 6.9 GHz | buffer | schematic |
| bias_vcm | 0.63 to 0.77 V | 0.696 V | 0.661 V fast_hot, 0.732 V slow_cold | bias | schematic |
| bias_tail_unit | 97 to 103 uA | 98.90 uA | 97.32 uA, slow_cold | bias | schematic |
| bias_settle | at most 15 ns | 13.14 ns | 14.72 ns, slow_hot | bias | schematic |

The stress rows read the largest |Vgs|, |Vgd| or |Vds| of every sg13_lv device. Junctions to the bulk are not in them. The gate-bulk peak (device_gate_bulk, against the thin oxide's 1.65 V) and the drain and source to bulk peaks (device_junction, against the 12 V junction breakdown) are figures of their own. The model, trimmed-accuracy, trim-logic and flow rows are not measured, since those parts are not built yet (signoff/pending).

## Drawn core

lo_pair and lo_trim_bank are drawn by layout/core.tcl (doc/layout.md). `make core-signoff` runs signoff/lo6g_core.toml, whose last run in `make signoff` gave SIGNOFF PASS.

| Check | lo_pair | lo_trim_bank |
|---|---|---|
| Area | 6,287 um² | 96,350 um² |
| DRC, kit KLayout deck (antennas and density not run) | 0 errors | 0 errors |
| LVS, Magic and netgen | match | match |
| LU.b margin, 20 um less the farthest N+ from a tie | 10.39 um | 13.35 um |
| Smallest wide-metal space margin | 0.38 um, Metal1 | 0.06 um, Metal2 |

| Row of lo6g_core, extracted block alone | Limit | Typical | Worst over the five corners |
|---|---|---|---|
| bank_c_code0 | at most 428 fF | 406.6 fF | 426.5 fF, slow_hot |
| bank_c_code63 | at least 588 fF | 656.2 fF | 602.7 fF, fast_cold |
| tail_code0 | 1.98 to 2.42 mA | 2.175 mA | 2.047 mA slow_cold, 2.296 mA fast_hot |
| tail_code63 | 3.30 to 4.25 mA | 3.652 mA | 3.383 mA slow_cold, 3.866 mA fast_hot |

The margins come from layout/rule_margins.py (`make layout-rules`), which `make signoff` runs first.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| The bank's off-state bias pulled to vdd instead of vcm, in the schematic and the drawn bank | tests/faults/bank_pullup_to_vdd.patch | bank_stress (lo6g) |
| The tie strips between the tail legs of lo_pair left out | tests/faults/pair_leg_ties_missing.patch | the kit's DRC of lo_pair (LU.b), and `make layout-rules` with lu_b_margin_um below zero (lo6g_core) |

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
| `make sweeps` | swing_settled at all 64 codes at slow_hot and fast_cold | doc/sweeps, made on the schematic core before it was drawn |
| `make crossings` | the shorter block benches and the steps bench at four crossing corners | doc/crossings, with the core extracted, and the repairs of its first run's misses |
| `make core-signoff` | signoff/lo6g_core.toml alone | build/signoff/lo6g_core |
| `make layout-images` | the layout views | doc/layout |

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 kit under $PDK_ROOT | device models, xschem symbols, Magic technology, KLayout DRC deck and layer table |
| ngspice 45 | every bench |
| xschem | netlists of the leaf schematics into build/xschem |
| Magic 8.3 | the drawn core (layout/core.tcl), its GDS and its extraction |
| KLayout's Python module in $PYTHON_EXE | the rule margins (layout/rule_margins.py) and the layout views |
| Python 3 with numpy, pytest | the lo6g package (tank extraction, bank budget, stress measures, netlist reduction, the coupled-tank fit) and its tests |
| GNU make, patch | the build and the planted faults |
| signoff | the project's sign-off, which the project needs and does not contain. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on signoff/pending |

## CPU time

The seconds below are those of each run in the sign-off run `make signoff`, from its deck to its log (for the steps bench, the sum over its ngspice runs). Eight single-threaded runs shared eight cores, so they are close to, and somewhat above, CPU seconds. The lo6g run took 65 minutes of wall time and needs about 490 CPU minutes. That is over the budget of about 200 CPU minutes, and a 2-core machine would run past CI's 120 minutes (signoff/pending, cpu-budget). lo6g_core, its faults included, takes about 1 minute.

| Bench | Runs | One run at typical | All runs |
|---|---|---|---|
| lo, 44 ns at 0.8 ps from enable | 15 | 770 to 854 s | 12,727 s |
| steps, 64-code AC of the bank and three 8.5 ns kicked runs a corner, 8 mismatch samples | 13 | 305 to 393 s | 4,814 s |
| prescaler, 200 output periods | 10 | 333 to 445 s | 3,773 s |
| drift, six 16 ns runs | 3 | 899 s | 2,691 s |
| code_steps, 32 ns at 2 ps | 5 | 338 s | 1,625 s |
| swing_settled, 16 ns at 2 ps | 10 | 146 to 159 s | 1,614 s |
| startup, slow_cold | 1 | | 555 s |
| bank | 10 | 46 to 57 s | 481 s |
| step_halving, fast_cold | 1 | | 455 s |
| pnoise | 5 | 51 s | 308 s |
| bank_ac, 64 AC points | 5 | 49 s | 240 s |
| tank, two AC sweeps | 5 | 20 s | 81 s |
| buffer | 10 | 5 to 6 s | 58 s |
| bias | 5 | 1.5 s | 7 s |
| Total of the benches | 98 | | 29,429 s, 490 minutes |

The planted fault of lo6g took 106 s of wall time on top.

## Repository

| Folder | Holds |
|---|---|
| xschem | leaf schematics (lo_trim_bank.sch is written by make_trim_bank.py) |
| spice | the levels above the leaves and the transformer model |
| layout | the Magic script of the drawn core, its extraction set-up, the rule margins and the layout views |
| benches | ngspice decks and the mixer model |
| python/lo6g | tank extraction, bank budget, stress measures, netlist reduction, the coupled-tank fit and the steps bench |
| signoff | the sign-off configurations, the locked limits and the pending list |
| tests | pytest cases, tests/cases, tests/faults |
| doc | block notes, the drawn core, the design review, the design failure notes, the 64-code sweeps (doc/sweeps) and the crossing runs (doc/crossings) |
