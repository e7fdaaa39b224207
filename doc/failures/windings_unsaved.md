# Benches that lost the windings' ends

swing_settled and code_steps saved only the nodes of the stress measures, which had included xdut.dp and xdut.dn because the pair's drains sat on them. With the feed's series inductor between the primary and the pair, the drains became nodes of their own, and every swing_settled run of the first sweeps and crossings on the redrawn bank read no swing ("no such vector as 'difference'"). Both decks now save v(xdut.dp) and v(xdut.dn) themselves, and the sweeps and crossings were run again.

The lo bench's kicked run ended at 10.5 ns and counts 20 cycles from 6.5 ns, which leaves no room below about 5.2 GHz. The run with the wiring inductance doubled put slow_hot code 63 below that and found no last cycle. The kicked run is now 11 ns long, which reaches down to 4.7 GHz.
