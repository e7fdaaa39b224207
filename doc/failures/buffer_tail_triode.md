# Buffer tail in triode at slow corners

The buffer's 25 tail units on vbn sat at 0.17 V at slow_hot, below the 0.22 V that a unit needs there, and carried 1.85 mA instead of 2.5 mA. The input gates were biased at 0.8 vdd, so the tail sat one gate-source voltage of the pair below 0.86 V.

A private mirror into 100 units at a quarter of the unit current lowered their saturation voltage to 0.157 V, but alone it left the tail node where it was. The pair sets the tail node, and a tail that sinks more only pulls it lower. The 0.26 um tail devices also carried 20 % less at 0.2 V than the mirror's diode at its gate voltage. A 2 kohm resistor that held the diode's drain 0.2 V below its gate made up for that at slow_hot, but at fast_hot the tail then carried 4.1 mA and the outputs bottomed out, so the mixer saw 0.53 V. A divider at 0.85 vdd raised the tail node by 33 mV at slow_hot and put the gates highest at fast_cold.

The tail devices are now 10 um / 0.5 um units at a quarter of the unit current, and the input common mode comes from a replica of an input device one gate-source voltage above 0.25 V. The replica puts the gates 0.1 V lower than before at fast_cold and 0.07 V higher at slow_hot. With the mirror at 50 uA the 4.4 pF of tail gates settled 38 ns after enable at slow_hot, so the mirror and the replica now run at 100 uA each and settle within about 30 ns.
