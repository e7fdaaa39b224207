# Bank steps spread by coupling between neighbouring tiles

The extracted bank missed the project row bank_step_spread (at most 2 %) at every corner, with 3.41 % at typical and 3.65 % at fast_hot (bank_ac bench). Its steps at typical were 3.970 fF while bit 5 was off and 3.913 fF while it was on, and the step from code 15 to 16 was 3.840 fF. The schematic bank, whose units do not see each other, met the row.

The bottom plates of neighbouring tiles face each other on Metal5 across 1.2 um, and the checkerboard of the bit map puts a tile of another bit beside almost every tile. Magic extracted 0.198 fF between each such pair of plates (58 pairs) and nothing between plates of the same bit. While both units are off, the two plates move together and the coupling carries little current. While the neighbour is on, its plates sit at the virtual ground of its closed switch and the coupling loads the off plate, so an off unit's capacitance depends on the state of the bits around it.

A Metal5 shield, 0.4 um wide and 0.4 um from each plate, now runs on every tie line between two tiles and is tied to vss through a stack to the tie line (layout/bank.tcl). The coupling of each plate then goes to vss whatever the other bits do, and the spread is 0.65 % to 0.79 % over the five corners.

The shields add about 0.09 fF to each off unit. That raised the bank at code 0 by 5.4 fF at typical and lowered the Q of the switched capacitance at slow_hot from 40.1 to 39.2, against the 40 of bank_unit_q. The switch was widened from 15 um to 16 um (Q 41.5), the unit MIM from 3.05 um to 3.10 um to keep the range that the larger off capacitance took, and the fixed MIM cut from 7.95 um to 7.30 um to bring code 0 back under the 428 fF of bank_c_code0.

| Figure, extracted bank, bank_ac | Before the shields | With shields and the new sizes |
|---|---|---|
| Step spread, worst corner | 3.65 %, fast_hot | 0.79 %, fast_hot |
| Smallest step | 3.32 fF, fast_hot | 3.40 fF, fast_hot |
| Switched Q, slow_hot | 40.1 | 40.4 |
| Bank at code 0, slow_hot | 427.2 fF | 426.5 fF |
| Bank at code 63, fast_cold | 601.3 fF | 602.7 fF |
