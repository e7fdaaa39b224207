# Prescaler first-stage tail below saturation

Fed from lo_bias at slow_hot and 6.9 GHz with 0.33 V a side, the first stage's tails sat at 0.088 V. Their clock inputs were biased at vcm, about 0.69 V, and a tail unit on vbn needs 0.22 V (the PSP saturation voltage vdss at slow_hot).

Moving the clock common mode to 0.85 vdd, as in lo_buffer, raised the tails only to 0.16 V. The clock devices then ran in triode, and the tail followed the sources of the sense and hold pairs, which sit one gate-source voltage below latch outputs that reach only 0.99 V at 1.08 V. Wider sense and hold pairs, smaller loads and fewer tail units each gained 10 mV to 20 mV. Together they reached 0.24 V, but the stage then missed cycles at slow_hot above 7.0 GHz. A version with 1.0 kohm loads and a 10 um sense pair divided by 12.6 at fast_hot and 5.2 GHz, where the hold gain is lowest and the clock crossings are slowest.

The stage now takes its tail gate from a mirror of its own. One vbn unit feeds a PMOS mirror into four units in parallel, so the 20 tail devices of each latch run at a quarter of the unit current (500 uA a latch). Their vdss falls to 0.158 V at slow_hot and 0.113 V at slow_cold. The latch loads and pairs are unchanged, and the tails sit at 0.188 V at slow_hot and 0.173 V at slow_cold at 6.9 GHz (12-period hand runs). The stage still divides at 7.2 GHz at slow_hot. The mirror costs 0.2 mA.
