# Bank inverters across a channel

The redrawn tile is 30 um tall, and the six bias inverters, still placed at 4 um steps from row 1's tile bottom, reached into row 2's channel. Their Metal3 runs to the collectors crossed that channel's tracks, and LVS found c0 shorted to c4 and c3 to c5 (signoff run signoff/lo6g_core.toml --only drc,lvs). Three inverters now stand beside row 1 and three beside row 2, each group clear of the channels' tracks (layout/bank.tcl), and LVS matches.
