# Pair too narrow for the tail at slow_hot

With 12 um pair devices the lo bench at slow_hot, code 63, barely oscillated: the swing grew from 1.0 mV to 1.6 mV between 34 ns and 45 ns. The operating point showed why. The pair needed 0.89 V of gate-source voltage at 1.08 V supply, so the tail node sat at 0.19 V, the legs ran in triode and delivered less than their 3.5 mA, and the loop gain was close to one.

The pair is now 30 um wide (15 fingers of 2 um). The tail node keeps its headroom, and the same run gives 0.67 V of swing. The extra gate capacitance was taken out of the fixed secondary MIM.
