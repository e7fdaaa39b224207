Written by make inductance-doubled from signoff sim signoff/lo6g.toml lo steps with wiring_scale=2,
extracted pair and bank, the estimated wiring inductance of both feeds doubled.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at the lowest-frequency code (63), transistors | at most 5.7 | 5.5891 | GHz | fast_cold code=63 wiring_scale=2.0 | 5.1657 | 5.5891 | met on the schematic |
| Frequency at the highest-frequency code (0), transistors | at least 6.3 | 6.2846 | GHz | slow_hot code=0 wiring_scale=2.0 | 6.2846 | 6.6022 | missed on the schematic |
| Largest step between adjacent codes, model fed by the bank's capacitance | at most 25 | 23.398 | MHz | slow_hot wiring_scale=2.0 | 20.255 | 23.398 | met on the schematic |
| Smallest step between adjacent codes (frequency falls as the code rises) | at least 0 | 12.685 | MHz | fast_cold wiring_scale=2.0 | 12.685 | 13.489 | met on the schematic |
| Differential tank swing, peak | at least 0.6 | 0.60592 | V | slow_hot code=63 wiring_scale=2.0 | 0.60592 | 0.98936 | met on the schematic |
| Largest \|Vgs\|, \|Vgd\| or \|Vds\| of any sg13_lv device, from enable on | at most 1.5 | 1.3604 | V | fast_cold code=63 wiring_scale=2.0 | 1.1356 | 1.3604 | met on the schematic |
| Total supply current with the reference current | at most 10 | 10.41 | mA | fast_cold code=32 wiring_scale=2.0 | 7.8146 | 10.41 | missed on the schematic |
| Tank frequency over prescaler output frequency, whole circuit | at least 15.99, at most 16.01 | 15.999 |  | slow_hot code=32 wiring_scale=2.0 | 15.999 | 16 | met on the schematic |
| Tank frequency over prescaler output frequency, whole circuit | at least 15.99, at most 16.01 | 15.998 |  | slow_hot code=0 wiring_scale=2.0 | 15.998 | 16.001 | met on the schematic |
| Differential LO swing at the mixer model's LO port, peak | at least 0.5 | 0.66252 | V | slow_hot code=0 wiring_scale=2.0 | 0.66252 | 0.89673 | met on the schematic |
| Largest \|Vgb\| of any sg13_lv device from enable on, against the thin oxide's 1.65 V (SG13G2 Process Specification, Section 2.1) | at most 1.65 | 1.9498 | V | fast_cold code=63 wiring_scale=2.0 | 1.4581 | 1.9498 | missed on the schematic |
| Largest drain or source to bulk voltage of any sg13_lv device from enable on, against the 12 V junction breakdown (SG13G2 Process Specification, Sections 2.1 and 2.2) | at most 12 | 1.8565 | V | fast_cold code=0 wiring_scale=2.0 | 1.3876 | 1.8565 | met on the schematic |
| Change of the swing between the two measurement windows, so frequency is read after settling | at most 1 | 0.82424 | % | slow_hot code=63 wiring_scale=2.0 | 0.19275 | 0.82424 | met on the schematic |
