Design review
=============

The plan was reviewed before design work by reading and hand calculation, and reviewed again
later from the specification and the plan alone. The table keeps each fault found, how severe it
is, what was done about it and the run or test that covers it. Figures quoted here come from the
schematic with estimated wire loads, from the runs named in the README's results table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix taken
     - Covered by
   * - DR1
     - high
     - The tank resistance spans about 3 to 1 over code, corner and temperature, so no fixed
       tail current keeps the swing between 0.6 V and the 1.5 V stress limit.
     - lo_pair's tail grows with the code in a base leg and six binary legs (DR10). The pair is
       30 um wide so the legs stay in saturation at slow_hot and 1.08 V.
     - Rows amplitude and device_stress at codes 0 and 63, and the project rows
       amplitude_code_extremes and device_stress_code_extremes at every corner.
   * - DR2
     - high
     - The plan's range table did not follow from its own capacitances, and a single-LC scaling
       put code 63 above 5.70 GHz at the fast corners.
     - The bank and fixed capacitors were sized with the coupled two-winding equation
       (lo6g.budget) and an AC run of one unit (3.6 fF step, Q 40 at slow and 1.08 V). The
       fixed MIMs were then moved so that X = LsCs/LpCp is about 3.4 at mid-code.
     - Rows trim_range_low and trim_range_high at every corner; pytest known-answer cases of
       lo6g.budget. The bank was sized again after the corners were measured (DR11, DR12).
   * - DR3
     - high
     - Off bottom plates swing about 0.8 of the gate swing, so a pull-up to vdd overstresses an
       off switch and a pull-down to vss forward-biases its junctions.
     - Each bit has an inverter between vcm and vss that drives the rhigh bias resistors of its
       units, so on plates sit at vss and off plates at vcm. Each unit has its own resistor pair,
       so the steps stay equal.
     - Project rows bank_stress and bank_plate_low at codes 0 and 63 at every corner (bank
       bench, 0.85 V peak on each gate), bank_unit_q at the slow corners and bank_step_spread
       (bank_ac bench), and the planted fault bank_pullup_to_vdd.
   * - DR4
     - high
     - Transient integration reads an LC oscillator low, by about 18 MHz at a 5 ps step with
       trapezoidal integration.
     - Every frequency bench uses trapezoidal integration with a 0.8 ps maximum step and reads
       the frequency only after the swing has settled. At 1 ps the step-halving run moved the
       frequency by 1.05 MHz, so the step was cut. Each run in a multi-run deck starts after a
       reset, because a second transient in one session starts from another state.
     - Project rows step_halving (fast_cold, code 0: 0.68 MHz between 0.8 ps and 0.4 ps) and
       amplitude_settled (codes 0, 32, 63).
   * - DR5
     - high
     - A drawn cell is simulated as its schematic unless it has a layout key.
     - lo_pair and lo_trim_bank are drawn, have layout and extracted keys in signoff/lo6g.toml,
       and their wiring estimates left lo_core.
     - signoff/lo6g_core.toml (DRC, LVS, extraction, a row on each block alone) and every row
       of lo6g.toml, which simulate the extracted core.
   * - DR6
     - medium
     - A single-LC model fitted at two codes leaves about 3 MHz of form error, and a
       least-squares fit accepts input that cannot determine it.
     - The SystemVerilog model lo6g_model uses the coupled-tank form of DR13. The model bench
       fits it at each corner to four codes at the corner's own supply and temperature and to
       one code at a second supply and at a second temperature, with Cp fitted too
       (doc/failures/model_cp_from_peaks.md). Its eight agreement codes are none of the fit
       codes, and lo6g.fit refuses input that cannot determine it.
     - Row model_agreement at every corner. Pytest cases of lo6g.fit (an ideal tank
       reproduced, a known kI and a free Cp returned, codes bunched at one end refused).
   * - DR7
     - medium
     - The first window loses the start-up time, a stopped div_out hangs the search, and a
       target outside the range ends silently.
     - lo6g_trim waits 64 reference cycles after start and after every code change, ends a
       window whose handshake has not finished 1,024 cycles after it opened with error set, and
       sets error for a kept count more than one step from 3840. The datasheet's tester
       procedure raises enable 50 cycles ahead of start and waits 4,075 cycles, the longest
       search.
     - Rows logic_bench and logic_reset, whose bench has the cases div_clk idle low and high,
       a late start with f(32) at 6.025 GHz (code 33 found), a reset in mid-window and a new
       search, targets above and below the range, and a count of exactly 3840. The planted
       fault trim_keeps_bit_at_target.patch.
   * - DR8
     - medium
     - The benches as planned cost 200 to 290 CPU minutes.
     - The drift bench uses the macro less the prescaler after its first stage, enabled from
       the start with a kick, and locates the trim code in four short runs. The rows at the tail
       boundaries read only swing and stress, so their swing bench runs at a 2 ps step, which read
       within 0.6 % of the 0.8 ps lo bench in swing and stress at typical code 0, fast_cold code
       16 and slow_hot code 47. The trim search runs in the model bench, on the model fitted
       there, and the model-moving fault is caught by the bank's AC bench at about 27 s a corner.
     - CPU time of each bench at typical in the README.
   * - DR9
     - low
     - The plan put the tail device at the stress limit, while the binding stress is the pair's
       gate-drain voltage.
     - The stress figure is the largest gate-source, gate-drain or drain-source voltage of
       every sg13_lv device of the macro, from measures written from the netlists by
       lo6g.stress.
     - Row device_stress.

Second review
-------------

The first transistor-level circuit was measured at all five corners, and the plan was read again
with those figures. DR10 and DR11 are faults that the measurements showed, DR12 to DR14 faults
found by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix taken
     - Covered by
   * - DR10
     - high
     - A tail switched in four steps raised the swing at each step, and a larger swing lowers
       the frequency by about 90 MHz per volt, so code 15 to 16 stepped by 29.3 MHz at
       fast_cold against 25 MHz.
     - The tail follows the code: a base leg of 22 units of 100 uA and six binary legs of 1/4
       to 8 units on code[0] to code[5], 2.2 mA at code 0 to 3.775 mA at code 63. The swing
       at slow_hot falls from 0.894 V at code 0 to 0.746 V at code 63 without a jump.
     - Rows trim_step, trim_monotonic and their mismatch rows (steps bench). The 64-code
       sweeps at slow_hot and fast_cold (doc/sweeps, core extracted) and the rows
       amplitude_code_extremes and device_stress_code_extremes at codes 50 and 54, where the
       sweeps put the least swing at fast_cold and the most stress.
   * - DR11
     - high
     - The frequency at a fixed code moved by -3.3 % at slow_hot and +4.6 % at fast_cold, so
       code 63 ran at 5.807 GHz at fast_cold.
     - The bank was sized again for about 6.53 GHz at code 0 and 5.43 GHz at code 63 at
       typical.
     - Rows trim_range_low and trim_range_high at every corner, trim_step at the fast
       corners.
   * - DR12
     - high
     - cap_cmim leaves its plate parasitics to extraction, which the first budget put at
       about 9 fF at code 0.
     - A unit tile was drawn and extracted first. It adds 2.0 fF to a unit's off capacitance
       and 1.5 fF to its on capacitance, so the extracted bank was about 117 fF above its
       schematic at code 0. The bank is sized on the extracted netlist: 3.10 um unit MIMs, a
       16 um switch and a 7.30 um fixed MIM, against 3.05 um, 15 um and 11.42 um sized on the
       schematic. Metal5 shields between the tiles keep the steps equal
       (doc/failures/bank_plate_coupling.md).
     - Rows bank_c_code0 and bank_c_code63 in lo6g_core.toml, and trim_range_high at the slow
       corners on the extracted core.
   * - DR13
     - medium
     - With the tail set by the code, a model with one Cs0 for each tail setting has 64
       settings and no fit determines them.
     - The form is Cs = Cs0 + kI Itail(code) + Cbank(code) + kv (vdd - 1.2 V) + kt (T - 27 C),
       with Itail from the leg weights, fitted by lo6g.fit to transistor runs at four codes.
     - Rows model_agreement and trim_step at every corner. Pytest cases of lo6g.fit (an ideal
       coupled tank reproduced at every code, a known kI returned, runs that cannot determine
       the fit refused). The steps bench uses the same form with Cp from the tank's peaks.
   * - DR14
     - medium
     - The benches with the model, trimmed-accuracy, steps and mismatch runs added would have
       cost 260 to 400 CPU minutes.
     - Frequency-only runs start from a kick near the settled swing, last 7.5 ns and are read
       over their last 10 cycles. The swing
       and stress rows away from codes 0 and 63 run 16 ns at a 2 ps step. The lo bench reads
       stress and division in 44 ns at a 2 ps step from enable, and frequency, swing and
       current in 11 ns at 0.8 ps from a kick. The stress measures are control-language
       lines that save only the nodes they read. The extracted core is simulated with its
       fingers merged and KLU, which the per-finger netlist made about ten times slower
       (doc/failures/finger_netlists.md). Before the lo bench and the stress measures took
       this form, the sign-off needed about 490 CPU minutes. The CI run with the model, logic
       and flow benches took 161 CPU minutes in all, 155 of them in the benches of lo6g. The
       machine's speed varies between runs, and at the speed of the CI run before it the same
       sign-off would take about 215. The redrawn bank's resistor bodies, which Magic writes as
       floating nets, took a CI run to 404 CPU minutes, until the reduction took out every net
       that only capacitors touch (doc/failures/extracted_floating_nets.md). The CI run after
       took 176.
     - The README's table of CPU seconds for each bench and the CI run's total.

Third review
------------

The built design was read as a review reads it, against what the tank sees at 6 GHz and against
the kit's current densities. The two faults below are repaired here. The faults of the same
review on code changes, the swing and the trim logic (DR16 to DR26) are not yet repaired.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix taken
     - Covered by
   * - DR15
     - high
     - gp and gn entered the drawn bank at opposite corners 253 um apart, so each unit's current
       ran down one collector, along its row and back up the other. lo6g.inductance puts that
       loop at 293 pH, 147 pH a side, in series with the bank, where capacitance extraction sees
       nothing. With 0.2 nH a side code 0 ran at 5.946 GHz at typical.
     - The bank is redrawn compact and fed from a spine of gp and gn side by side down its
       middle, from pins at its top edge, with each row's two buses paired (doc/layout.md). The
       bias resistors are three straight segments of 13.33 um, so the tile is 30 um tall rather
       than 57 um. lo6g.inductance estimates the wiring at 18.3 pH and 0.33 ohm a side, and the
       build puts it in lo_core and in the steps bench's bank. The fixed MIM went from 7.30 um
       to 6.50 um to share the range between the two ends, and the switch from 16 um to 16.5 um
       to keep bank_unit_q.
     - Row bank_feed_inductance (lo6g_core, at most 30 pH), the fault bank_gn_fed_far_end
       (49.6 pH), tests/test_inductance.py against closed forms, every frequency row of lo6g,
       and the run with the inductance doubled (doc/inductance_doubled.md).
   * - DR27
     - high
     - The pair's drain exits were 0.3 um of Metal3 carrying about 1.9 mA each, the bar that
       joins its tail strips 0.3 um of Metal4 and the tail's run down the axis 1.0 um of Metal4
       carrying up to 3.9 mA, three to six times over the kit's limits for 11 years at 105 C.
     - Every wire and cut on the tail's path is sized for 4.25 mA, the bound of row tail_code63,
       at 80 % of its limit (doc/layout.md). The exits widen to 1.33 um of Metal3, the tail bar
       to 1.07 um and the axis run to 2.66 um of Metal4, with 2 to 12 cuts in each via group.
     - ``make layout-rules`` (layout/rule_margins.py with layout/currents.toml), which fails on
       a negative margin: 0.128 mA in lo_pair at fast_hot code 63 and 6.19 mA in the bank's feed
       at 30 mA, with tests on small layouts in tests/test_rule_margins.py.

Repairs
-------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Id
     - Failing case and fix
     - Covered by
   * - R2.1
     - Within a band of the switched tail the largest swing was at the band's first code and the
       smallest at its last, so codes 0 and 63 alone could pass an overstress or a low swing.
       Rows were added at both sides of every tail boundary. The tail now follows the code
       (DR10), and those rows gave way to the rows at the sweeps' extremes.
     - Rows amplitude_code_extremes and device_stress_code_extremes, every corner.
   * - R3.1
     - python/lo6g/spice.py lowercased whole deck lines, file names included, so a clone under
       a folder with capitals lost its netlists. File names are now kept as written.
     - Pytest test_file_names_keep_their_case, test_nodes_through_an_include_with_capitals and
       test_clone_with_capitals, and CI on a clone under a folder with capitals.
   * - R3.2
     - A two-winding netlist with no DC path to ground stopped the extraction with a singular
       matrix. Every port node of the sweep now gets a 1 Gohm reference to ground, as its help
       says.
     - Pytest test_floating_windings, which reads L, Q and km of such a two-port.
   * - R3.3
     - The prescaler bench biased the block from an ideal stand-in for lo_bias. Every block
       bench now takes its bias from lo_bias fed with the 100 uA reference.
     - Benches prescaler, buffer and bias.
   * - R3.4
     - The stress figure reads gate-source, gate-drain and drain-source voltages only, and every
       stress run held one code. Gate-bulk and junction peaks are figures of their own, and a
       run steps the code 32, 48, 40, 44 while the oscillator runs.
     - Rows device_gate_bulk, device_junction, code_step_stress and code_step_plate_low.
       device_gate_bulk, code_step_stress and code_step_plate_low are unmet after three
       recorded attempts each (doc/failures/gate_bulk.md, doc/failures/plate_excursion.md)
       and stand on signoff/pending.
   * - R3.5
     - bank_unit_q measured the whole bank, whose fixed MIM flattered the switches. The figure
       is now the Q of the capacitance that the codes add to code 0, and the switch is 16 um in
       four fingers (doc/failures/bank_switch_q.md, doc/failures/bank_plate_coupling.md).
     - Row bank_unit_q at the slow corners (bank_ac bench).
   * - R3.6
     - The prescaler's first stage ran its tails at 0.08 to 0.11 V at slow_hot. Its clock is
       biased at 0.85 vdd from a divider of its own, and its tails run from a mirror of their
       own at a quarter of the unit current (doc/failures/prescaler_tail_headroom.md).
     - Row prescaler_tail at the slow corners.
   * - R3.7
     - The band-edge benches drove the buffer and the prescaler at 0.55 to 0.6 V a side. They
       now drive 0.33 V a side through 100 ohm, the secondary swing at the least differential
       swing that the amplitude row allows, and the buffer was given larger loads
       (doc/failures/buffer_swing_small_input.md).
     - Rows prescaler_band_edges and buffer_band_edges (at least 0.55 V, 10 % over
       mixer_drive).
   * - R3.8
     - The division rows read four output periods. The prescaler bench now counts the tank
       cycles between the first and last of 200 div_out edges against 16 for each edge
       (doc/failures/prescaler_edge_count.md).
     - Row prescaler_count (count error 0 at both band edges, every corner).
   * - R3.9
     - The wiring estimates in lo_div2 and lo_prescaler were plain capacitors. They are now the
       kit's cparasitic, which follows the cap corner.
     - Every prescaler run at the slow and fast corners.
   * - R3.10
     - The trim logic's settle was said to let the oscillator settle, but a bit turning off
       keeps its plates below vcm past the 1.28 us wait, so the next window counts low. Its
       description now says so.
     - search-settling on signoff/pending.
