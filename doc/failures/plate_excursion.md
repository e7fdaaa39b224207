# Bottom plates below ground while the code steps

The code_steps bench starts the oscillator at code 32 and steps the code to 48, 40 and 44 every 8 ns, as a search would. At fast_cold the bit-4 plates fall to -0.447 V at 19.8 ns, after bit 4 turns off at 16 ns, against the -0.2 V of the bottom-plate row. In the on state the plates sit at vss and the closed switch holds their difference at zero. When the switch opens they start to swing with about 0.8 of the gate swing (about 0.45 V at fast_cold) around a level that is still near 0 V, and the channel charge of the 16 opening switches pushes that level lower. The level then rises to vcm only through the 40 um rhigh resistors and the bias inverter, whose supply vcm is a 20 uA divider with 0.6 pF of decoupling. The same plates read 0.31 V and above in every steady state.

Three circuit changes were tried on the schematic at fast_cold, each in the code_steps bench.

| Attempt | Change | Lowest plate | Largest device voltage |
|---|---|---|---|
| 1 | each unit drives its own switch gate, up at once and down through a 0.15 um by 2.5 um device, so the plates can rise while the switch still joins them | -0.447 V | 1.466 V |
| 2 | as 1 with a 10 um long pull-down and 2 um bias inverters | -0.336 V | 1.825 V |
| 3 | no gate driver, bias inverters of 2 um and vcm from a divider ten times stronger (200 uA) | -0.465 V | 1.369 V |

The excursion is set by the level at the instant the switch opens, which none of the three moved far enough. A gate that falls only after the plates have reached vcm needs a fall time of several bias time constants while its rise stays fast, and the weak pull-down of attempts 1 and 2 fell in about 1.5 ns at fast_cold and left the released gate node loosely held, which raised the stress. The design is left as it was before the attempts, and the row code_step_plate_low stays unmet on signoff/pending with its figure. The forward bias lasts a few ns after a bit turns off, but the plates climb back to vcm only after the trim logic's wait of 64 reference cycles (1.28 us) has ended. This note and the trim logic's description had taken that wait as long enough for the plates.
