# lo6g datasheet

lo6g is the 6 GHz local oscillator of a receiver synthesizer, a hard macro on IHP SG13G2 with its trim logic. An NMOS cross-coupled pair drives a transformer-coupled class-F tank whose second impedance peak sits near the third harmonic and squares the drain waveform. A 6-bit bank of MIM units on the secondary trims the frequency in steps of 13 to 23 MHz over 5.22 to 6.66 GHz, and the pair's tail grows with the code so that the swing stays nearly flat across the band. A CML buffer drives the LO port of a passive mixer, and a CML divide-by-16 prescaler feeds the trim logic lo6g_trim, which counts its edges against a 50 MHz reference and finds the code nearest 6.000 GHz in one successive-approximation search of at most 4,075 reference cycles. After that search the frequency lies within 20 MHz of 6.000 GHz at every corner.

The pair and the bank are drawn in Magic and every oscillator figure below is simulated with their extracted netlists, with the series inductance and resistance of their feeds estimated from the drawings (18.4 pH and 0.33 ohm a side for the bank, 7.1 pH and 1.19 ohm a side for the pair). The transformer is a lumped model outside the drawn core, and the bias block, the buffer and the prescaler are schematics with estimated wire loads.

```
              iref   en                         c0..c5
               |     |                             |
          +----v-----v---+  vbt   +----------+  +---v-----------+
          |   lo_bias    |------->| lo_pair  |  | lo_trim_bank  |
          +--------------+        | pair and |  | 63 MIM units  |
            vbn |  vcm |          | tail legs|  | fixed MIM     |
                |      |          +--+--+----+  +---+-------^---+
                |      |        dp dn|  |gp gn      |       | vcm
                |      |          +--v--v-----------v---+
                |      |          | lo_xfmr, lumped     |
                |      |          | 1.25 nH : 1.07 nH   |
                |      |          +---------+-----------+
                |      |                    | gp gn
                |      +-----------+        +-------------+
                v                  v                      v
          +-----------+      +----------------------------------+
          | lo_buffer |-->   | lo_prescaler, 4 x lo_div2,       |
          +-----------+ lop  | lo_div_out                       |
                        lon  +----------------+-----------------+
                                              | div_out, f/16
                   clk 50 MHz  +--------------v--------------+
                  rst_n start->| lo6g_trim                   |--> c0..c5, done, busy, error
                               +-----------------------------+
```

## Pins

The macro lo6g (spice/lo6g.spice, symbol xschem/lo6g.sym) and the trim logic lo6g_trim (rtl/lo6g_trim.sv) are placed side by side. The logic's code drives c0 to c5 and div_out drives the logic's div_clk.

| Pin | Block | Type | Direction | Range | Description |
|---|---|---|---|---|---|
| vdd | lo6g | supply | inout | 1.08 V to 1.32 V | supply of the core, bias, buffer and prescaler |
| vss | lo6g | ground | inout | 0 V | ground and substrate |
| iref | lo6g | analog | in | 100 uA into the pin | reference current of the tail mirror |
| en | lo6g | digital | in | CMOS, 0 to vdd | enable, high is on |
| c0 to c5 | lo6g | digital | in | CMOS, 0 to vdd | trim code, c5 the MSB; the frequency falls as the code rises |
| lop, lon | lo6g | analog | out | 0.70 V to 0.91 V peak differential into the mixer model | LO drive of the mixer's LO port |
| div_out | lo6g | digital | out | CMOS, 0 to vdd, 325 to 430 MHz | tank frequency over 16 |
| clk | lo6g_trim | digital | in | 50 MHz, CMOS | reference clock |
| rst_n | lo6g_trim | digital | in | CMOS | reset, active low, asynchronous assertion |
| start | lo6g_trim | digital | in | one clk cycle | starts a search |
| div_clk | lo6g_trim | digital | in | up to 430 MHz | from div_out |
| code[5:0] | lo6g_trim | digital | out | CMOS | to c0 to c5, 32 after reset |
| done | lo6g_trim | digital | out | CMOS | high from the end of a search until the next start or reset |
| busy | lo6g_trim | digital | out | CMOS | high during a search |
| error | lo6g_trim | digital | out | CMOS | valid with done: div_clk stopped, or 6 GHz outside the range |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.20 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Reference current iref | | 100 | | uA |
| Reference clock clk | | 50.000 | | MHz |
| Enable ahead of start | 1 (50 clk cycles) | | | us |

The corners are typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C), fast_cold (ff, 1.32 V, -40 C) and fast_hot (ff, 1.32 V, 85 C), with the resistors, capacitors and junctions at the kit's worst case on the slow corners and best case on the fast ones. The lumped transformer has no process spread, because the windings are defined by their values.

## Electrical characteristics

Each figure comes from the sign-off run `make signoff` of the CI run of `bash .ci/run` on a clean clone (signoff/lo6g.toml), and Min and Max are taken over the five corners unless the conditions say otherwise. Source says what was simulated. Extracted means lo_pair and lo_trim_bank from their layouts with the rest as schematics, bank means the extracted bank alone, model means lo6g_model fitted at the same corner, RTL means lo6g_trim in Icarus, and routed logic means lo6g_trim after the OpenROAD flow.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Bench | Source |
|---|---|---|---|---|---|---|---|---|
| Frequency, code 0 | | 6.340 | 6.498 | 6.661 | GHz | at least 6.30 | lo | extracted |
| Frequency, code 63 | | 5.225 | 5.432 | 5.649 | GHz | at most 5.70 | lo | extracted |
| Largest step between adjacent codes | 64 codes, bank AC through its feed fed to the fitted tank | 20.25 | 21.80 | 23.30 | MHz | at most 25 | steps | model on extracted bank and transistor runs |
| Smallest step between adjacent codes | as above | 12.70 | 13.13 | 13.48 | MHz | at least 0 | steps | as above |
| Largest step, bank mismatch | 8 samples at typical | 21.71 | | 21.98 | MHz | at most 25 | steps | as above |
| Smallest step, bank mismatch | 8 samples at typical | 13.08 | | 13.13 | MHz | at least 0 | steps | as above |
| Frequency after one search | code found on the model, transistors at that code | 5.9941 | 5.9941 | 6.0008 | GHz | | model | extracted |
| \|f - 6.000 GHz\| after one search | as above | 0.83 | 5.94 | 5.94 | MHz | at most 20 | model | extracted |
| Model against transistors | largest of codes 4, 12, 20, 28, 35, 43, 51 and 59 | 0.11 | 0.41 | 0.63 | MHz | at most 5 | model | model and extracted |
| Drift after a 27 C trim | -40 C to 85 C, typical, slow_cold and fast_cold | 9.20 | 10.97 | 14.10 | MHz | at most 60 | drift | extracted |
| Start-up to 90 % of the swing | slow_cold, code 63, from enable | | | 13.81 | ns | at most 50 | startup | extracted |
| Differential tank swing, peak | codes 0, 50, 54 and 63 | 0.621 | 0.781 to 0.876 | 0.992 | V | at least 0.6 | lo, swing_settled | extracted |
| Swing change between two windows | codes 0, 32 and 63 | | 0.00 to 0.10 | 0.76 | % | at most 1 | lo | extracted |
| Largest \|Vgs\|, \|Vgd\| or \|Vds\| of any sg13_lv device | codes 0, 50, 54 and 63, from enable | 1.136 | 1.247 | 1.361 | V | at most 1.5 | lo, swing_settled | extracted |
| Largest \|Vgb\| of any sg13_lv device | codes 0 and 63, from enable | 1.473 | 1.684 to 1.715 | 1.962 | V | at most 1.65, not met | lo | extracted |
| Largest drain or source to bulk voltage | codes 0 and 63, from enable | 1.398 | 1.599 to 1.655 | 1.854 | V | at most 12 | lo | extracted |
| Largest device voltage while the code steps | codes 32, 48, 40, 44 | 1.250 | 1.388 | 1.527 | V | at most 1.5, not met at the fast corners | code_steps | extracted |
| Lowest bank plate while the code steps | as above | -0.368 | -0.199 | -0.047 | V | at least -0.2, not met | code_steps | extracted |
| Supply current | typical, code 32 | | 9.10 | | mA | at most 10 | lo | extracted |
| Division ratio at div_out | codes 0, 32 and 63 | 15.998 | 15.999 to 16.000 | 16.000 | | 15.99 to 16.01 | lo | extracted |
| Mixer LO swing, peak differential | codes 0 and 63, mixer model | 0.666 | 0.763 to 0.794 | 0.896 | V | at least 0.5 | lo | extracted |
| Phase noise at 1 MHz, Leeson estimate | code 32 | -120.6 | -118.2 | -116.2 | dBc/Hz | at most -108 (stretch) | pnoise | estimate from .noise, extracted |
| Second tank peak over the first | code 32 | 3.026 | 3.046 | 3.066 | | 2.7 to 3.3 (stretch) | tank | extracted |
| Integration step halved | fast_cold, code 0 | | | 0.55 | MHz | at most 1 | step_halving | extracted |
| Prescaler division | 5.2 and 6.9 GHz, 200 output periods | 16.000 | 16.000 | 16.000 | | 15.99 to 16.01 | prescaler | schematic |
| Missed prescaler counts | as above, and 5.2 GHz at 1.08 V fast_hot | 0 | 0 | 0 | | exactly 0 | prescaler | schematic |
| Buffer swing into the mixer | 5.2 and 6.9 GHz, 0.33 V peak inputs | 0.602 | 0.661 to 0.699 | 0.759 | V | at least 0.55 | buffer | schematic |
| Bank step between adjacent codes | bank AC at 6 GHz | 3.34 | 3.86 | 4.39 | fF | at least 3 | bank_ac | bank |
| Spread of the bank steps | 63 code changes | 0.82 | 0.91 | 1.02 | % | at most 2 | bank_ac | bank |
| Q of the switched capacitance | slow corners, 6 GHz | 41.1 | | 48.7 | | at least 40 | bank_ac | bank |
| Bottom-plate bias vcm | | 0.671 | 0.697 | 0.735 | V | 0.63 to 0.77 | bias | schematic |
| Tail unit current | drain at 0.5 V | 97.32 | 98.90 | 100.65 | uA | 97 to 103 | bias | schematic |
| Bias settling after enable | to 1 % of vbt | 11.74 | 13.14 | 14.72 | ns | at most 15 | bias | schematic |
| Trim logic failed checks | Icarus bench around the model | | 0 | | | exactly 0 | logic | RTL and model |
| Trim logic outputs unknown after reset | Icarus | | 0 | | | exactly 0 | logic | RTL |
| Trim logic setup slack | routed, slow and fast Liberty, 5 % derate | 0.612 | | 1.431 | ns | at least 0 | flow | routed logic |
| Trim logic hold slack | as above | 0.117 | | 0.278 | ns | at least 0 | flow | routed logic |
| Trim logic routing, antenna and DRC violations | routed | | 0 | | | exactly 0 | flow | routed logic |
| Trim logic size | routed, fillers left out | | 1,053 cells, 14,334 um² | | | | flow | routed logic |

The three rows marked not met stand on signoff/pending after three recorded attempts each (doc/failures/gate_bulk.md and plate_excursion.md). No lv device may pass 1.5 V in any mode, so the row on the device voltage while the code steps is held to the specification's 1.5 V limit and is not met at the fast corners. The gate-bulk row holds the thin oxide's 1.65 V rating, and the plate row keeps the switches' junctions off.

## Curves

The plots are drawn by python/lo6g/datasheet_plots.py (`make datasheet-plots`) from the run folder of the same sign-off run.

| Curve | File |
|---|---|
| Frequency against code at the five corners, model lines and transistor points | doc/datasheet/frequency.png |
| Step between adjacent codes | doc/datasheet/step.png |
| Tank swing against code | doc/datasheet/swing.png |
| Start-up from enable at slow_cold, code 63 | doc/datasheet/startup.png |
| The drawn core | doc/datasheet/core.png |

![Frequency against code](datasheet/frequency.png)

![Step between adjacent codes](datasheet/step.png)

![Tank swing against code](datasheet/swing.png)

![Start-up](datasheet/startup.png)

![Drawn core](datasheet/core.png)

## Trim search

lo6g_trim counts rising edges of div_out for 512 reference cycles (10.24 us). At 6.000 GHz that is 3840 counts, and one count is 1.5625 MHz. After start, and after every code change, the logic waits 64 cycles before it opens a window. The search sets the six code bits from the MSB, keeping a bit while the count is above 3840, then measures the other code of the final pair and keeps the one whose count is nearer 3840 (the lower code on a tie). A search takes six or seven windows of 582 cycles each. A window whose handshake has not ended 1,024 cycles after it opened ends the search with error, and so does a kept code whose count is more than one step (the count difference of the final pair) from 3840. doc/trim_logic.md has the states, the crossing and the bench.

| Search | Windows | Reference cycles from the start edge to done |
|---|---|---|
| longest | 7 | 4,075 |
| bit 0 dropped at a nonzero code | 6 | 3,493 |
| div_clk stopped | 1 | 1,088 |

## Tester procedure

All times are in cycles of the 50 MHz reference clk, counted from the rising edge at which en is raised (cycle 0).

| Step | Cycle | Action | Expected |
|---|---|---|---|
| power-up | before 0 | vdd within 1.08 V to 1.32 V, iref at 100 uA, en low, rst_n low, clk running | code 32, done, busy and error low |
| reset release | before 0 | rst_n high, at least 2 cycles before start | outputs unchanged |
| enable | 0 | en high | the oscillator starts within 50 ns (3 cycles) |
| start | 50 or later | start high for one cycle, at least 1 us after en | busy high from the next cycle |
| wait | start + 4,075 | wait at least 4,075 cycles after the start edge | done high, busy low |
| read | after done | read code, done and error | error low, code between 0 and 63 |
| verification window | after done | hold the code, wait 64 cycles, then count rising edges of div_out over 512 cycles | 3829 to 3851 counts |

The count limits, 3840 plus or minus 11, keep |f - 6.000 GHz| below 18.8 MHz for a counter that can gain or lose one edge at the window's ends, within the 20 MHz of the specification. A search that ends with error set, or no done after 4,075 cycles, fails the part. A failed window count with error low fails it too. Typical codes found are 27 at typical, 17 to 18 on the slow corners and 38 to 39 on the fast corners.

## Views

| View | Where | Made by |
|---|---|---|
| SPICE netlist of the macro | spice/lo6g.spice with build/xschem/*.spice | `make netlists` |
| xschem symbol | xschem/lo6g.sym | committed |
| Real-number model | model/lo6g_model.sv, parameters of each corner written by the model bench | committed, `signoff run` |
| Trim logic | rtl/lo6g_trim.sv | committed |
| Trim logic, routed | GDS, DEF and netlist in the flow's run folder | `python3 -m lo6g.flow` (flow/README.md) |
| Drawn core GDS | build/layout/lo_pair.gds, lo_trim_bank.gds | `make layout` |
| Drawn core LEF | build/layout/lo_pair.lef, lo_trim_bank.lef | `make views` |
| Extracted core | build/reduced/lo_pair.spice, lo_trim_bank.spice | `make reduced` |
