# Bank switch Q flattered by the fixed MIM

The bank_ac bench first reported the Q of the whole bank, fixed secondary MIM included, and read 52.9 at slow_hot. The fixed MIM has a Q in the hundreds, so that figure hid the switches. Measured as the admittance that each code adds to code 0, the switched part of the bank had a Q of 24 at slow_hot with the 7 um single-finger switch and the 2.9 um unit MIM, against the 40 the switch was sized for.

Widening the single-finger switch to 11 um and 13 um raised the Q only to 35 and 37, and added 36 fF to the code-0 capacitance at typical, since the junctions of one long finger carry the whole width. The switch is now 15 um in four fingers, which share their inner diffusions. The switched Q is 44.6 at slow_hot and 86 at typical (bank_ac), and the code-0 capacitance grew by only 6 fF, which the fixed MIM gave back.

## After the bank was redrawn

The redrawn tile, with its bias resistors in three segments and the bank fed from its spine, read 39.997 at slow_hot against 40 (bank_ac at slow_cold, slow_hot and fast_cold). Its off unit had 0.13 fF less than the tile before it and its on unit the same (layout/bank_unit.toml at typical), so each code adds more capacitance through the same switch, whose loss sets the Q. The switch went from 16 um to 16.5 um in its four fingers, and the row reads 41.1 at slow_hot (bank_ac at the five corners). The step spread stayed at 1.02 % and the smallest step at 3.34 fF, at fast_cold.
