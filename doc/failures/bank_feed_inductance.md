# Bank fed from opposite corners

The drawn bank met every frequency row while its wiring was an inductor that no bench saw. gp was collected down the array's left edge and gn up its right edge, from pins 253 um apart, so in every row the gp bus and the gn bus carried their currents the same way and nothing cancelled. python/lo6g/inductance.py puts that drawing's loop at 293 pH, 147 pH a side, with 0.46 ohm a side, in series with about 410 fF of bank. Magic extracts capacitance only, so the sign-off ran the bank as if its pins sat on its units, and code 0 ran 6.516 GHz at typical where a run with 0.2 nH a side gave 5.946 GHz.

The bank is now fed from a spine down its middle (layout/bank.tcl). Its gp and gn strips, 4.9 um of TopMetal2 each and 2 um apart, run from the pins at the top edge to the lowest row. Each half row has its gp bus above and its gn bus below its MIMs, or the other way round on the next row, and the bus of the far strip's net crosses under the near strip on a TopMetal1 bridge. Each unit's current then flows out and back along paired lines. The bias resistors, which had set a 57 um tile, are three straight segments of 13.33 um joined in metal, so the tile is 30 um tall and the spine 2.5 times shorter. The resistance stays 109 kohm, because the off units' Q at code 0 grows with it.

| Figure | Opposite corners | Spine |
|---|---|---|
| Loop inductance, lo6g.inductance | 293.5 pH | 36.7 pH |
| Inductance a side | 146.7 pH | 18.3 pH |
| Resistance a side | 0.46 ohm | 0.33 ohm |
| Bank, width by height | 274.8 um x 350.6 um | 289.8 um x 182.4 um |

The estimate enters lo_core and the steps bench's bank as series elements, written by the build (layout/layout.mk), and lo6g_core's row bank_feed_inductance holds it below 30 pH a side. About half of the 18.3 pH is the spine's run through the top row of dummies, which carries the whole current.
