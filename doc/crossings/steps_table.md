Written by make crossings from signoff sim doc/crossings/core.toml steps, extracted pair and bank.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest step between adjacent codes, model fed by the bank's capacitance | at most 25 | 23.086 | MHz | fast_devices_slow_passives | 20.31 | 23.086 | met on the schematic |
| Smallest step between adjacent codes (frequency falls as the code rises) | at least 0 | 12.723 | MHz | slow_devices_fast_passives | 12.723 | 13.416 | met on the schematic |
