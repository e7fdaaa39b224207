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
     - lo_pair has a base leg of 24 units of 100 uA and legs of 4 and 7 units switched by
       code[4] and code[5] (2.4, 2.8, 3.1 and 3.5 mA). The pair is 30 um wide so the legs stay
       in saturation at slow_hot and 1.08 V.
     - Rows amplitude and device_stress at codes 0 and 63, and the project rows
       amplitude_tail_boundaries and device_stress_tail_boundaries at codes 15, 16, 31, 32, 47
       and 48, at every corner. The steps bench with transistor runs at each boundary is still
       to come.
   * - DR2
     - high
     - The plan's range table did not follow from its own capacitances, and a single-LC scaling
       put code 63 above 5.70 GHz at the fast corners.
     - The bank and fixed capacitors were sized with the coupled two-winding equation
       (lo6g.budget) and an AC run of one unit (3.6 fF step, Q 40 at slow and 1.08 V). The
       fixed MIMs were then moved so that X = LsCs/LpCp is about 3.4 at mid-code.
     - Rows trim_range_low and trim_range_high at every corner; pytest known-answer cases of
       lo6g.budget. The fast corners still miss trim_range_low (see pending).
   * - DR3
     - high
     - Off bottom plates swing about 0.8 of the gate swing, so a pull-up to vdd overstresses an
       off switch and a pull-down to vss forward-biases its junctions.
     - Each bit has an inverter between vcm and vss that drives the rhigh bias resistors of its
       units, so on plates sit at vss and off plates at vcm. Each unit has its own resistor pair,
       so the steps stay equal (3.665 fF at typical).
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
     - Not built yet. The drawn core comes with its layout keys and signoff/lo6g_core.toml.
     - To come with the layout.
   * - DR6
     - medium
     - A single-LC model fitted at two codes leaves about 3 MHz of form error, and a
       least-squares fit accepts input that cannot determine it.
     - Not built yet. The coupled-tank function that the model will use exists in lo6g.budget.
     - To come with the model (pending key model).
   * - DR7
     - medium
     - The first window loses the start-up time, a stopped div_out hangs the search, and a
       target outside the range ends silently.
     - Not built yet.
     - To come with the trim logic and its bench (pending key trim-logic).
   * - DR8
     - medium
     - The benches as planned cost 200 to 290 CPU minutes.
     - The drift bench uses the macro less the prescaler after its first stage, enabled from
       the start with a kick, and locates the trim code in four short runs. The rows at the tail
       boundaries read only swing and stress, so their swing bench runs at a 2 ps step, which read
       within 0.6 % of the 0.8 ps lo bench in swing and stress at typical code 0, fast_cold code
       16 and slow_hot code 47.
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

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix taken
     - Covered by
   * - R2.1
     - high
     - Swing follows tail current times f squared, so within a band of the switched tail the
       largest swing is at the band's first code (16, 32, 48) and the smallest at its last
       (15, 31, 47). Checking codes 0 and 63 alone can pass a design that overstresses at code
       48 on the fast corners or drops below 0.6 V at code 15 on the slow ones.
     - Project rows at both sides of every tail boundary, with the locked limits.
     - Rows amplitude_tail_boundaries and device_stress_tail_boundaries, every corner.
