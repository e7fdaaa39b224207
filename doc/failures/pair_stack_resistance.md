# Pair's drain stacks with one cut a level

Once python/lo6g/inductance.py estimated the pair's leads down to its contacts, the series resistance from dp or dn to the drain contacts read 2.98 ohm a side. Each of the eight drain strips of a device rose to its Metal3 bar through a single Via1 and a single Via2 cut, at 9 ohm a cut (SG13G2 Process Specification, Section 2.14). In series with the 1.25 nH primary that resistance lowered the tank's Q, and with Metal2 to Metal4 alone in the estimate (1.83 ohm a side) the locked amplitude row read 0.603 V at slow_hot code 63 against 0.6 V.

Each drain strip now rises through a column of four Via1 and three Via2 cuts, each tail strip through three cuts a level, on landings no wider than the cuts, and the drain bars lie beyond all landings (layout/pair.tcl). The estimate is 1.19 ohm a side, the extracted drains grew by 4.5 fF and 5.3 fF, and the amplitude row reads 0.621 V at slow_hot code 63 in the CI run.
