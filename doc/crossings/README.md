# Crossings

The crossing runs take the shorter benches of each block, and the steps bench, to four corners where the specification's ranges cross. They are defined in doc/crossings/core.toml and run once outside CI by `make crossings`, which writes core_table.md and steps_table.md here. The figures below come from its last run, with lo_pair and lo_trim_bank extracted in the swing_settled, bank, bank_ac and steps benches and lo_bias, lo_buffer and the prescaler as schematics.

| Corner | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | -40 C | wcs |
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| slow_devices_fast_passives | ss | 1.08 V | 85 C | bcs |
| fast_devices_slow_passives | ff | 1.32 V | -40 C | wcs |

## Repairs

The first run of these crossings missed five rows, and each block was mended and run again.

| Row | Limit | First run | Corner | Repair |
|---|---|---|---|---|
| prescaler_band_edges | 15.99 to 16.01 | 15.9897 | fast_hot_low, 5.2 GHz | hold pair of lo_latch_large at 8.5 um (doc/failures/prescaler_low_band_edge.md) |
| prescaler_count | exactly 0 | -2 | fast_hot_low, 5.2 GHz | the same |
| buffer_band_edges | at least 0.55 V | 0.530 V | slow_devices_fast_passives, 6.9 GHz | tail kept saturated by a private mirror (doc/failures/buffer_fast_passives.md, buffer_tail_triode.md) |
| bias_vcm | 0.63 to 0.77 V | 0.613 V | fast_hot_low | a long diode over a source resistor, fed from the reference and from vdd, whose drifts cancel (doc/failures/vcm_supply_and_threshold.md) |
| bias_vcm | 0.63 to 0.77 V | 0.779 V | slow_cold_high | the same |

signoff/lo6g.toml keeps the cases as rows at the five corners: prescaler_count_low_supply (fast_hot at 1.08 V and 5.2 GHz), buffer_fast_passives (slow_hot devices with the bcs sheet resistances and MIM density) and buffer_tail.

## Results

Every row of these benches is met at the four corners in the last run, made after the repairs above and again after the bank was redrawn with its feed's estimated inductance in (doc/failures/bank_feed_inductance.md). That run read the code-extreme rows at codes 24 and 52, where they stood before the sweeps on the redrawn bank moved them to 50 and 54.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| amplitude_code_extremes | at least 0.6 V | 0.739 V | fast_hot_low, code 52 |
| device_stress_code_extremes | at most 1.5 V | 1.383 V | slow_cold_high, code 52 |
| bank_stress | at most 1.5 V | 1.376 V | fast_devices_slow_passives, code 63 |
| bank_plate_low | at least -0.2 V | 0.131 V | fast_hot_low, code 63 |
| prescaler_band_edges | 15.99 to 16.01 | 16.000 | all |
| prescaler_count | exactly 0 | 0 | all |
| prescaler_tail | at least 0.16 V | 0.202 V | slow_devices_fast_passives, 6.9 GHz |
| buffer_band_edges | at least 0.55 V | 0.574 V | fast_hot_low, 6.9 GHz |
| buffer_tail | at least 0.16 V | 0.181 V | slow_devices_fast_passives, 5.2 GHz |
| bank_unit_q | at least 40 | 61.2 | slow_devices_fast_passives |
| bank_step | at least 3 fF | 3.30 fF | slow_devices_fast_passives |
| bank_step_spread | at most 2 % | 1.03 % | slow_devices_fast_passives |
| bias_vcm | 0.63 to 0.77 V | 0.663 V and 0.727 V | fast_devices_slow_passives, and the highest of the four |
| bias_tail_unit | 97 to 103 uA | 97.54 uA | slow_cold_high |
| bias_settle | at most 15 ns | 13.86 ns | fast_hot_low |
| trim_step | at most 25 MHz | 23.09 MHz | fast_devices_slow_passives |
| trim_monotonic | at least 0 MHz | 12.73 MHz | slow_devices_fast_passives |

The rows buffer_fast_passives and prescaler_count_low_supply set their own sheet resistances or supply on top of each crossing corner, so at these corners they repeat buffer_band_edges and prescaler_count with those values. core_table.md and steps_table.md give each row's least and greatest figure. The run before the redraw took 2,324 CPU seconds of user and system time, measured with time around `make crossings JOBS=7`, seven runs at a time on eight cores. The last one ran two at a time beside other runs and was not timed.
