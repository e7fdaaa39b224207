# Steps fit at three codes over its residual limit

To save CPU time the steps bench once fitted Cs0 and kI to kicked runs at codes 0, 32 and 63 instead of 0, 21, 42 and 63. In `make signoff` the fit at slow_cold then stopped the bench with "the form leaves -5.32 MHz at code 32, more than 5 MHz", so trim_step and trim_monotonic had no value there.

The form has no term for the pull of the swing on the frequency, and the swing bows over the band (doc/sweeps). Two free parameters on three codes leave one degree of freedom, and the whole bow lands on the middle code. With four codes the bow is shared by two. The bench fits at 0, 21, 42 and 63 again, and at slow_cold `signoff sim signoff/lo6g.toml steps --corner slow_cold --samples 0` left 4.28 MHz at most, with the largest step at 22.78 MHz. The fourth run costs about 30 CPU seconds a corner and a sample.
