Written by make crossings from signoff sim doc/crossings/core.toml, extracted pair and bank.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential tank swing once settled, at the least swing of the 64-code sweeps (code 55 at slow_hot, code 21 at fast_cold, doc/sweeps); the locked rows hold codes 0 and 63 | at least 0.6 | 0.83482 | V | fast_hot_low code=21 | 0.83482 | 1.0905 | met on the schematic |
| Largest \|Vgs\|, \|Vgd\| or \|Vds\| of any sg13_lv device once settled, at the same codes; the sweeps' largest, at code 63, is in the locked row device_stress | at most 1.5 | 1.3719 | V | slow_cold_high code=55 | 1.1104 | 1.3719 | met on the schematic |
| Largest terminal voltage of any bank device under 0.85 V peak on each gate | at most 1.5 | 1.38 | V | fast_devices_slow_passives code=63 | 0.89361 | 1.38 | met on the schematic |
| Lowest bottom-plate voltage, kept above the switch junctions' turn-on | at least -0.2 | 0.11876 | V | fast_hot_low code=63 | 0.11876 | 0.52802 | met on the schematic |
| Prescaler division over 200 output periods at both ends of the tank's band, 0.33 V peak on each input through 100 ohm | at least 15.99, at most 16.01 | 15.99 |  | fast_hot_low fin=5200000000.0 | 15.99 | 16 | missed on the schematic |
| Mixer LO swing at both ends of the tank's band, 0.33 V peak on each buffer input through 100 ohm, with 10 % margin over the 0.5 V of mixer_drive | at least 0.55 | 0.53031 | V | slow_devices_fast_passives fin=6900000000.0 | 0.53031 | 0.75215 | missed on the schematic |
| Tank cycles less 16 times the rising edges of div_out, counted over 200 output periods at both ends of the band, 0.33 V peak on each input | at least 0, at most 0 | -2 |  | fast_hot_low fin=5200000000.0 | -2 | 0 | missed on the schematic |
| Lower of the first-stage latches' mean tail voltages. The saturation voltage (PSP vdss) of these tail devices is 0.158 V at slow_hot and 0.113 V at slow_cold, so 0.16 V keeps them saturated | at least 0.16 | 0.20064 | V | slow_devices_fast_passives fin=6900000000.0 | 0.20064 | 0.3753 | met on the schematic |
| Lowest Q of the switched capacitance (each code's admittance less that of code 0) at 6 GHz, fixed MIM excluded | at least 40 | 60.416 |  | slow_devices_fast_passives | 60.416 | 79.259 | met on the schematic |
| Smallest capacitance step of the bank between adjacent codes, so every code lowers the frequency | at least 3 | 3.367 | fF | slow_devices_fast_passives | 3.367 | 4.523 | met on the schematic |
| Spread of the bank's capacitance steps over the 63 code changes, so the units stay equal | at most 2 | 0.7722 | % | slow_devices_fast_passives | 0.66696 | 0.7722 | met on the schematic |
| Bottom-plate and clock bias level, high enough for the prescaler's clock pair and low enough for the off switches | at least 0.63, at most 0.77 | 0.61322 | V | fast_hot_low | 0.61322 | 0.779 | missed on the schematic |
| Current of one pair-tail unit copied from vbt, drains at 0.5 V | at least 97, at most 103 | 97.542 | uA | slow_cold_high | 97.542 | 100.43 | met on the schematic |
| Time from enable until vbt is within 1 % of its final value | at most 15 | 13.853 | ns | fast_hot_low | 12.663 | 13.853 | met on the schematic |
