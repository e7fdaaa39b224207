# Gate-bulk voltage of the pair

The project row device_gate_bulk holds the largest |Vgb| of any sg13_lv device from enable on at 1.65 V. In `make signoff` (lo bench, core extracted) the pair reads 2.070 V at fast_cold code 63, and 1.73 V at slow_cold, 1.81 V at typical and 1.92 V at fast_hot. Only slow_hot, at 1.56 V, meets it. The worst devices are the two pair devices, and next come the buffer's input devices at 1.62 V, whose gates are on the same nodes.

The pair's gates are the secondary's ends, and the secondary's centre tap sits at vdd. Each gate therefore peaks at vdd plus the secondary's swing, about 0.75 V a side at fast_cold and 1.32 V, while the bulk is at vss. The stress row device_stress does not see it, because the source follows the gate through the conducting device and the drain is high while the gate is.

Three changes were tried at fast_cold code 63 on the lo bench with the core extracted, each as a copy of the sign-off run's deck. The centre tap was fed by an ideal source, so these runs show what a gate bias below vdd would do and are not a circuit.

| Attempt | Change | Gate-bulk | device_stress | Frequency, code 63 |
|---|---|---|---|---|
| Sign-off run | centre tap at vdd | 2.070 V | 1.356 V | 5.667 GHz |
| 1 | centre tap at 0.95 V | 1.797 V | 1.851 V | 5.705 GHz |
| 2 | centre tap at 0.85 V | 1.725 V | 2.007 V | 5.710 GHz |
| 3 | centre tap at 0.95 V and the reference current at 75 uA, as an amplitude loop would set it at this corner | 1.651 V | 1.621 V | 5.712 GHz |

A lower gate bias takes the gate-bulk peak down by less than the bias moves, and it raises |Vgd| by more, since the drains still swing about vdd while the gates now swing lower. Less current brings both down, but the smaller swing raises the frequency at code 63 above the 5.70 GHz of trim_range_low. At slow_hot code 63 the centre tap at 0.95 V kept the swing at 0.761 V and at 0.85 V at 0.735 V, so the tail's headroom was not what stopped these attempts. No attempt met the three rows together, and the design stays with its centre tap at vdd. The row stays unmet on signoff/pending with its figure. Meeting it needs the drains' and the gates' swings to come down together, for example a secondary with fewer turns and a bank and fixed MIM sized again for the range, or an amplitude loop that sets the tail at every corner.
