# Unequal bank steps at the carries

The first bank shared one pair of rhigh bias resistors among the units of a bit, made wider in proportion to the bit. An AC run of the bank at every code (bank_ac bench) gave steps of 3.67 fF without a carry but 3.86, 4.05, 4.25, 4.45 and 4.66 fF where one to five lower bits turn off, because the resistors' perimeter capacitance does not grow with their width.

Each unit now has its own pair of unit resistors, so every part of a bit is a copy of the unit. The steps are 3.665 to 3.666 fF at typical. The resistors' capacitance raised the bank's code-0 capacitance by 11 fF.
