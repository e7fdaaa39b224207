# Bias resistors loading the bank units

The first bank unit used rppd bias resistors of 0.5 um by 100 um (26 kohm). The unit's off-state Q was only 28 at slow and 1.08 V. Lengthening them to 400 um raised the Q to 69 but also raised the off capacitance from 2.2 fF to 3.2 fF, since the resistors' own capacitance sits on the bottom plates, and the step per unit shrank.

The resistors are now rhigh, 0.5 um by 40 um for a unit and wider in proportion for each bit. An AC run of one unit gives 6.1 fF on, 2.5 fF off and an on-state Q of 40 at slow and 1.08 V.
