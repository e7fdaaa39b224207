# Buffer swing with slow devices and fast passives

At slow_devices_fast_passives (ss, 1.08 V, 85 C, bcs) and 6.9 GHz the mixer saw 0.530 V against the 0.55 V of buffer_band_edges. The loads are about 10 % lower there than at slow_hot, and the tail, in triode, carried 1.87 mA.

With the tail saturated (see the note on the buffer tail in triode) it carries about 2.1 mA there, and the mixer sees 0.578 V. The swing is also limited by the output pole, about 370 ohm into 70 fF, which costs about 6 % between 5.2 GHz and 6.9 GHz.
