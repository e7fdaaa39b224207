# Buffer swing at the smallest secondary swing

With 0.33 V a side on the secondary, the smallest swing that the amplitude row allows, the buffer gave the mixer 0.48 V at slow_hot and 6.9 GHz. With the macro's 15 fF of output wiring added to the bench it gave 0.45 V. Its tail then carried 1.87 mA at 0.17 V, and 240 ohm loads turned that into no more than 0.49 V.

More tail units or a wider pair bought little, since the tail node fell as the current rose. An input bias of 0.85 vdd bought 5 mV and took the input gates to 1.61 V above the bulk at fast_cold. The loads are now about 370 ohm and the coupling capacitors 97 fF, with the input bias kept at 0.8 vdd and the tail at 25 units. The mixer sees 0.58 V at slow_hot and 6.9 GHz in the buffer bench.
