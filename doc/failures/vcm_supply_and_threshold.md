# vcm outside its window at the crossing corners

vcm came from a 25 kohm rppd from vdd into a diode-connected 0.5 um / 0.13 um NMOS at about 20 uA. It followed the supply by about 0.2 V per volt and the device's threshold fully. In `make crossings` it read 0.613 V at fast_hot_low (ff, 1.08 V, 85 C, bcs) and 0.779 V at slow_cold_high (ss, 1.32 V, -40 C, wcs) against the window of 0.63 V to 0.77 V, since there the supply and the threshold move the same way.

Each simple source spreads about as wide as the window. In hand runs over the nine corners, a pure vdd divider spans exactly 0.63 V to 0.77 V, the reference current through rppd spans -10.4 % to +10.8 %, and a diode at a fixed current from the reference spans 0.17 V with the short device and 0.08 V with a long one near its zero-temperature current density. A threshold source alone cannot be centred with margin, and every source is low at fast_hot_low.

vcm is now the gate of a long diode (4 um / 3 um) over a 2 kohm rppd, fed by 15 uA from the reference and by the resistor from vdd. The resistor's current rises at low sheet resistance and at high supply, and the drop across the source resistor with it, which offsets the lower threshold at fast_hot_low. The sizes came from a sweep of the two currents, the diode's size and the source resistor over the nine corners. vcm now spans 0.663 V to 0.735 V.
