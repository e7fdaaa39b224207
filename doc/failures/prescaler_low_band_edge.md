# Prescaler first stage out of lock at 5.2 GHz with fast devices and 1.08 V

The crossing runs (doc/crossings) put the prescaler bench at ff, 1.08 V, 85 C and bcs passives, and at 5.2 GHz it read a count error of -2 and a ratio of 15.9897. At 6.9 GHz it divided correctly.

A CML divider divides only inside a window of input frequencies around twice the frequency at which it oscillates with no clock. With the clock inputs held at their bias, the first stage oscillated at 3.56 GHz there, so the window was centred near 7.1 GHz, against 6.0 GHz at slow_hot and 5.7 GHz at slow_cold. Its lower edge lay at 5.2 GHz. In the bench the first stage stayed near its balanced point with a beating swing of 0.04 V to 0.12 V for 6 ns, while the later stages toggled on that signal. It locked at about 6 ns, after the count had begun at the first div_out edge after 4 ns, so the first counted periods held 14 tank cycles. At 5.0 GHz it never locked in 25 ns. The bias had settled from the first nanosecond, so the miscount was no start-up of the bias.

The hold pair of lo_latch_large sets where the window lies. More hold gain keeps the balanced point unstable at lower input frequencies, and less lets the stage follow a faster clock. The hold pair went from 8 um to 8.5 um. In 15 ns hand runs of the prescaler deck on the schematic, the first stage then locked down to 4.8 GHz at ff, 1.08 V and 85 C, and up to 7.4 GHz at slow_hot, where 8 um had reached 7.6 GHz. At 9 um it locked down to 4.6 GHz but lost 7.3 GHz at slow_hot, and at 10 um it lost 7.2 GHz there.

signoff/lo6g.toml keeps the case as prescaler_count_low_supply, the count at fast_hot, 5.2 GHz and 1.08 V.
