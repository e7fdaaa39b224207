# Crossings

The crossing runs take the shorter benches of each block, and the steps bench, to four corners where the specification's ranges cross. They are defined in doc/crossings/core.toml and run once outside CI by `make crossings`, which writes core_table.md and steps_table.md here. The figures below come from its last run, after the bank's plate shields, with lo_pair and lo_trim_bank extracted in the swing_settled, bank, bank_ac and steps benches and lo_bias, lo_buffer and the prescaler as schematics.

| Corner | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | -40 C | wcs |
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| slow_devices_fast_passives | ss | 1.08 V | 85 C | bcs |
| fast_devices_slow_passives | ff | 1.32 V | -40 C | wcs |

## Missed rows

| Row | Limit | Figure | Corner |
|---|---|---|---|
| prescaler_band_edges | 15.99 to 16.01 | 15.9897 | fast_hot_low, 5.2 GHz |
| prescaler_count | exactly 0 | -2 | fast_hot_low, 5.2 GHz |
| buffer_band_edges | at least 0.55 V | 0.530 V | slow_devices_fast_passives, 6.9 GHz |
| bias_vcm | 0.63 to 0.77 V | 0.613 V | fast_hot_low |
| bias_vcm | 0.63 to 0.77 V | 0.779 V | slow_cold_high |

vcm, the bias of the bank's off plates, comes from a 48 um rppd resistor from vdd into a diode-connected NMOS, so it follows both the supply and the threshold of that device. It is lowest where the supply is low and the devices fast and hot, and highest where the supply is high and the devices slow and cold. The prescaler at fast_hot_low gives two div_out edges more than the tank's cycles allow over 200 output periods at 5.2 GHz, and it divides correctly at 6.9 GHz there. Its cause is not yet analysed. vcm no longer biases the prescaler, whose clock pair sits at 0.85 vdd, so the low vcm at the same corner does not explain it. The buffer's 0.530 V still meets the 0.5 V of mixer_drive but not the 10 % margin of buffer_band_edges. None of these blocks was mended, and the three cases stand on signoff/pending under crossings-prescaler, crossings-buffer and crossings-vcm.

## Met rows

Every other row of these benches is met at the four corners: the swing at codes 21 and 55 (0.835 V at least, fast_hot_low code 21), the stress at the same codes (1.372 V at most, slow_cold_high), the bank's stress, plate level, switched Q, step and step spread (0.772 % at most), the pair-tail unit current, vbt's settling, the prescaler's first-stage tails (0.201 V at least) and the largest and smallest trim steps (23.15 MHz and 12.75 MHz).
