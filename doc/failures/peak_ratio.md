# Second tank peak at 3.6 times the fundamental

The fixed secondary MIM was first raised by 81 fF to give the bank its range, with the primary left at 87 fF. The tank bench at typical then read f2/f1 = 3.60, with the second peak at 21.5 GHz and higher (709 ohm) than the first (423 ohm), because X = LsCs/LpCp had grown to about 5.

The coupled-tank equation (lo6g.budget) showed that X near 3.4 keeps the range, since the range depends on the bank's share of Cs. The primary MIM went from 7.5 um to 9.1 um square and the secondary MIM was trimmed to 12.6 um square. The tank bench now reads a ratio of 3.12 with both peaks near 480 ohm.
