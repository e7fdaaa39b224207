# Prescaler latches losing state

The first latch loads were too small for the hold pair to have a gain above one on half the tail, and a latch lost its state at the clock crossing. The loads were raised to give about 0.55 V of swing.

With a 14 um hold pair in the large latch, the first stage missed cycles at slow_hot and 6.9 GHz (a ratio of 18.04). The hold pair is now 8 um, and the prescaler bench divides by 16.000 at 5.2, 6.0 and 6.9 GHz at typical.
