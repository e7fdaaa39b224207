Written by make crossings from signoff sim doc/crossings/core.toml, extracted pair and bank.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential tank swing once settled, at the least swing of the 64-code sweeps at fast_cold (code 24, doc/sweeps) and at code 52; the least at slow_hot falls at code 63, which the locked row amplitude holds | at least 0.6 | 0.73866 | V | fast_hot_low code=52 | 0.73866 | 0.96523 | met on the schematic |
| Largest \|Vgs\|, \|Vgd\| or \|Vds\| of any sg13_lv device once settled, at the same codes; the sweeps put the largest at fast_cold code 52, within 0.1 mV of code 63, which the locked row device_stress holds | at most 1.5 | 1.3835 | V | slow_cold_high code=52 | 1.1144 | 1.3835 | met on the schematic |
| Largest terminal voltage of any bank device under 0.85 V peak on each gate | at most 1.5 | 1.3756 | V | fast_devices_slow_passives code=63 | 0.9432 | 1.3756 | met on the schematic |
| Lowest bottom-plate voltage, kept above the switch junctions' turn-on | at least -0.2 | 0.1306 | V | fast_hot_low code=63 | 0.1306 | 0.47874 | met on the schematic |
| Prescaler division over 200 output periods at both ends of the tank's band, 0.33 V peak on each input through 100 ohm | at least 15.99, at most 16.01 | 16 |  | slow_devices_fast_passives fin=5200000000.0 | 16 | 16 | met on the schematic |
| Mixer LO swing at both ends of the tank's band, 0.33 V peak on each buffer input through 100 ohm, with 10 % margin over the 0.5 V of mixer_drive | at least 0.55 | 0.57384 | V | fast_hot_low fin=6900000000.0 | 0.57384 | 0.78804 | met on the schematic |
| Mixer LO swing at 6.9 GHz with the slow_hot devices and the kit's res_bcs and cap_bcs values for rppd, rhigh and the MIM, set as parameters after the corner's libraries, which is the crossing corner slow_devices_fast_passives | at least 0.55 | 0.57384 | V | fast_hot_low cap_carea=1.35e-15 cap_cpara=0.9 fin=6900000000.0 rsh_rhigh=1020.0 rsh_rppd=234.0 | 0.57384 | 0.7232 | met on the schematic |
| Mean voltage of the buffer's tail node. The saturation voltage (PSP vdss) of its tail devices is 0.157 V at slow_hot and 0.108 V at slow_cold, so 0.16 V keeps them saturated | at least 0.16 | 0.18137 | V | slow_devices_fast_passives fin=5200000000.0 | 0.18137 | 0.27622 | met on the schematic |
| Tank cycles less 16 times the rising edges of div_out, counted over 200 output periods at both ends of the band, 0.33 V peak on each input | at least 0, at most 0 | 0 |  | slow_cold_high fin=5200000000.0 | 0 | 0 | met on the schematic |
| Lower of the first-stage latches' mean tail voltages. The saturation voltage (PSP vdss) of these tail devices is 0.158 V at slow_hot and 0.113 V at slow_cold, so 0.16 V keeps them saturated | at least 0.16 | 0.20151 | V | slow_devices_fast_passives fin=6900000000.0 | 0.20151 | 0.37618 | met on the schematic |
| Tank cycles less 16 times the rising edges of div_out over 200 output periods at 5.2 GHz and 1.08 V, the crossing of fast devices and low supply where the first stage once stopped dividing | at least 0, at most 0 | 0 |  | slow_cold_high fin=5200000000.0 vdd=1.08 | 0 | 0 | met on the schematic |
| Lowest Q of the switched capacitance (each code's admittance less that of code 0) at 6 GHz, fixed MIM excluded | at least 40 | 61.24 |  | slow_devices_fast_passives | 61.24 | 80.515 | met on the schematic |
| Smallest capacitance step of the bank between adjacent codes, so every code lowers the frequency | at least 3 | 3.302 | fF | slow_devices_fast_passives | 3.302 | 4.44 | met on the schematic |
| Spread of the bank's capacitance steps over the 63 code changes, so the units stay equal | at most 2 | 1.0297 | % | slow_devices_fast_passives | 0.83957 | 1.0297 | met on the schematic |
| Bottom-plate bias of the off switches. The window was set for the prescaler's clock pair, which now sits at 0.85 vdd and no longer uses vcm | at least 0.63, at most 0.77 | 0.66346 | V | fast_devices_slow_passives | 0.66346 | 0.72699 | met on the schematic |
| Current of one pair-tail unit copied from vbt, drains at 0.5 V | at least 97, at most 103 | 97.542 | uA | slow_cold_high | 97.542 | 100.43 | met on the schematic |
| Time from enable until vbt is within 1 % of its final value | at most 15 | 13.857 | ns | fast_hot_low | 12.668 | 13.857 | met on the schematic |
