# Prescaler

The prescaler divides the secondary of the tank by 16 for the trim counter. Four CML divide-by-two stages (lo_div2_large, lo_div2_medium and two lo_div2_small) are each a master-slave pair of D latches with the slave output fed back inverted to the master. A CML to CMOS stage (lo_div_out) turns the last stage into a full-swing signal at up to 430 MHz.

## Ports

| Cell | Ports |
|---|---|
| lo_prescaler | inp inn vbn vcm div_out vdd vss |
| lo_prescaler_input | inp inn stage1p stage1n vbn vcm vdd vss |
| lo_div2_large, lo_div2_medium, lo_div2_small | inp inn outp outn vbn vdd vss |
| lo_latch_large, lo_latch_medium, lo_latch_small | dp dn ckp ckn qp qn vbn vdd vss |
| lo_div_out | inp inn out vbn vdd vss |

## Latches

Each latch has a sense pair and a cross-coupled hold pair on a clock pair, rppd loads and a tail of 100 uA vbn units. The loads are set for a swing of about 0.55 V, which the hold pair needs for a loop gain above 1 while the clock sits at its crossing and the hold pair has only half of the tail. A latch with less hold gain loses its state at every slow crossing and the divider settles at its balanced point, which is what happened with the first sizes we tried.

The supply of 1.08 V leaves little room for the stack, because these devices need about 0.7 V of gate drive at the current densities used here once the body effect is counted. The tails therefore run with 0.1 V to 0.3 V across them and carry less than their nominal current.

| Cell | Tail | Clock pair | Sense pair | Hold pair | Load (W by L) |
|---|---|---|---|---|---|
| lo_latch_large | 6 units, 600 uA | 10 um | 8 um | 8 um | rppd 2 um by 8 um, about 1.07 kohm |
| lo_latch_medium | 4 units, 400 uA | 8 um | 6 um | 12 um | rppd 2 um by 12 um, about 1.6 kohm |
| lo_latch_small | 2 units, 200 uA | 4 um | 3 um | 6 um | rppd 1 um by 12 um, about 3.2 kohm |

All pairs use L = 0.13 um in fingers of about 2 um, and the tails use the 5 um / 0.26 um unit. The hold pair of the large latch is kept at 8 um because a wider one slowed the output enough that the first stage missed cycles at 6.9 GHz at slow_hot. The small stages get two units a latch (0.4 mA a stage against the 0.5 mA of the budget), since tails come in whole units and both latches of a pair use the same cell.

## Input and clock bias

The input coupling, the clock bias and the first stage form lo_prescaler_input, so that frequency-only benches can load the tank with everything the secondary sees and leave the later stages out.

The secondary reaches the first stage through a 5 um x 5 um cap_cmim on each side (about 38 fF), which with the clock gates gives about 0.35 V peak at the gates for 0.6 V peak on the secondary. The clock gates are biased to vcm through rppd resistors of about 5.3 kohm. A small-signal AC run at the operating point puts the load on each side of the secondary at about 19 fF, which is an estimate because the stage runs in large signal.

## Output stage

lo_div_out is an NMOS pair with a PMOS mirror load on 3 units (300 uA), followed by two inverters. The mirror output falls almost to vss because the tail starves once the mirror turns off, so a plain inverter follows it without a level shift. The first inverter is small, and the second drives the counter input (sg13g2_inv_1 in the testbench).

## Start-up

With the hold gain above 1 on half the tail, the balanced operating point is unstable and each stage leaves it as soon as the clock runs. An offset on the input cannot do this job, because the clock is common to both halves of every latch. The wiring estimate in lo_div2 gives outn 1 fF more than outp for the crossover of the inverted feedback, which seeds the start deterministically. In a hand run with equal estimates the divider still started, from round-off. The testbench prints the first rising edge of div_out as start_ns.

## Testbench

benches/prescaler.spice drives the prescaler from a sine of 0.6 V peak on each side around vdd through 100 ohm on each side. A 100 uA current into one diode-connected tail unit makes vbn, and an rppd divider makes vcm (0.70 V at 1.2 V, 0.63 V at 1.08 V). div_out drives sg13g2_inv_1. After 4 ns the bench measures div_ratio over 4 output periods between rising crossings of vdd/2, and idd_ma and duty over the same periods. clock_max_v is the highest voltage on a clock gate.

## Results

All figures are schematic figures with the estimated wire loads. Typical rows come from `signoff sim signoff/lo6g.toml prescaler --corner typical --at fin=F`. The corner rows come from hand runs of the same deck with the model sections, temperature and vdd swapped in.

| Corner | fin (GHz) | div_ratio | fout_mhz | idd_ma | duty | clock_max_v | start_ns | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| typical | 5.2 | 16.000 | 325.00 | 2.52 | 0.477 | 1.03 | 2.4 | 31 |
| typical | 6.0 | 16.000 | 375.00 | 2.52 | 0.473 | 1.02 | 2.8 | 23 |
| typical | 6.9 | 16.000 | 431.25 | 2.51 | 0.469 | 1.02 | 2.5 | 24 |
| fast_cold | 6.9 | 16.000 | 431.25 | 2.84 | 0.488 | 1.08 | 0.9 | 18 |
| slow_hot | 5.2 | 16.000 | 325.00 | 2.05 | 0.466 | 0.97 | 2.1 | 18 |

More hand runs, once each, also gave div_ratio within 15.9998 to 16.0001: slow_hot and slow_cold at 6.9 GHz with 0.55 V peak, fast_hot at 6.9 GHz with 0.8 V peak and at 5.2 GHz with 0.55 V peak, fast_cold at 6.9 GHz with 0.8 V peak, and typical at 6.9 GHz with 0.55 V and 5.2 GHz with 0.8 V. clock_max_v reached 1.19 V in the two fast runs with 0.8 V peak. The current stays below the 3.1 mA of nominal tails at every corner run (2.97 mA at fast_hot). In the fast_cold run with 0.8 V peak, a hand check of every saved node put all prescaler nodes between -0.03 V and 1.38 V (the master outputs of the first stage overshoot vdd through the clock), so no device saw more than 1.41 V against the 1.5 V limit.

Mismatch samples, fast_hot at 6.9 GHz with 0.6 V and the whole oscillator with the prescaler have not been run.
