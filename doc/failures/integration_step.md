# Step-halving run above 1 MHz at a 1 ps step

At a 1 ps maximum step the step-halving bench at fast_cold, code 0 (6.89 GHz) read 6.89068 GHz at 1 ps and 6.89159 GHz at 0.5 ps in separate sessions, and 1.05 MHz apart in the sign-off run, against the 1 MHz that the design review set. The class-F waveform carries a strong third harmonic near 20 GHz, whose integration error adds to the fundamental's.

The frequency benches now run at a 0.8 ps maximum step, and the same bench reads 0.68 MHz between 0.8 ps and 0.4 ps.
