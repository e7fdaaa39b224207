# Bank steps spread by the resistor segments' joints

The redrawn tile splits each bias resistor into three segments joined in Metal2. A first reduction of the extracted bank joined each chain into one resistor and moved the capacitance of each joint onto the segment's outer end, which was the plate for the first joint of about half the chains, depending on the order of the netlist. bank_step_spread then read 8.53 % at typical against 2 %, with steps from 3.694 fF to 4.009 fF, and the bank at code 0 read 412.4 fF.

Simulated segment by segment, the same extraction gave 0.90 % and 400.3 fF, but it made a run of the lo bench about 35 % slower. python/lo6g/reduce.py now joins each chain into one resistor of the summed length, as LVS counts it and the schematic draws it, and gives each joint's capacitor (1 - x)^2 of its value at one end of the chain and x^2 at the other, x being the joint's place along the chain. That is how each end sees it through the resistive divider with the other end held, while the capacitor's reactance is far above the chain's resistance, and it depends on no order. The spread is then 0.92 % at typical.

The joined bank reads 411.9 fF at code 0 where the segments read 400.3 fF. The kit's rhigh model places the body's capacitance at its two ends, so one resistor of 40 um puts half of it on the plate, and three segments only a sixth. The joined form is the one that the schematic and LVS use, and it errs towards a lower frequency at code 0, the end where trim_range_high is read. At codes where a unit is on, its switch shorts the chain, and both forms agree (659.4 fF at code 63).
