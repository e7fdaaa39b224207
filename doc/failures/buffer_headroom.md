# Buffer tail starved by the vcm input bias

The buffer's input gates were biased at vcm (about 0.7 V). With 0.65 V of gate-source voltage on its 0.13 um input pair, the tail node sat at 0.15 V, below saturation, and the 25-unit tail carried 1.86 mA instead of 2.5 mA. In the whole macro at typical the mixer then saw 0.49 V, below the 0.5 V row.

The buffer now makes its own input bias of 0.8 vdd from an rppd divider with a MIM decoupling capacitor, and no longer uses vcm. Its tail sits at 0.31 V at typical and 0.22 V at slow_hot, and the mixer sees 0.59 V at typical in the buffer bench.
