# Prescaler

The prescaler divides the secondary of the tank by 16 for the trim counter. Four CML divide-by-two stages (lo_div2_large, lo_div2_medium and two lo_div2_small) are each a master-slave pair of D latches with the slave output fed back inverted to the master. A CML to CMOS stage (lo_div_out) turns the last stage into a full-swing signal at up to 430 MHz.

## Ports

| Cell | Ports |
|---|---|
| lo_prescaler | inp inn vbn vcm div_out vdd vss |
| lo_prescaler_input | inp inn stage1p stage1n vbn vcm vdd vss |
| lo_div2_large | inp inn outp outn vtail vdd vss |
| lo_div2_medium, lo_div2_small | inp inn outp outn vbn vdd vss |
| lo_latch_large | dp dn ckp ckn qp qn vtail vdd vss |
| lo_latch_medium, lo_latch_small | dp dn ckp ckn qp qn vbn vdd vss |
| lo_div_out | inp inn out vbn vdd vss |

Nothing inside the prescaler uses vcm. The port stays while the macro and the tank benches connect it.

## Latches

Each latch has a sense pair and a cross-coupled hold pair on a clock pair, rppd loads and a tail. The loads are set for a swing of about 0.55 V, which the hold pair needs for a loop gain above 1 while the clock sits at its crossing and the hold pair has only half of the tail. A latch with less hold gain loses its state at every slow crossing and the divider settles at its balanced point, as the first sizes did.

The supply of 1.08 V leaves little room for the stack, because these devices need about 0.7 V of gate drive at the current densities used here once the body effect is counted. The later stages run their vbn tails with 0.1 V to 0.3 V across them and carry less than their nominal current.

| Cell | Tail | Clock pair | Sense pair | Hold pair | Load (W by L) |
|---|---|---|---|---|---|
| lo_latch_large | 20 quarter units on vtail, 500 uA | 10 um | 8 um | 8.5 um | rppd 2 um by 8 um, about 1.07 kohm |
| lo_latch_medium | 4 units, 400 uA | 8 um | 6 um | 12 um | rppd 2 um by 12 um, about 1.6 kohm |
| lo_latch_small | 2 units, 200 uA | 4 um | 3 um | 6 um | rppd 1 um by 12 um, about 3.2 kohm |

All pairs use L = 0.13 um in fingers of about 2 um, and the tails use the 5 um / 0.26 um unit. The hold pair of the large latch sets the first stage's frequency window (below). The small stages get two units a latch (0.4 mA a stage against the 0.5 mA of the budget), since tails come in whole units and both latches of a pair use the same cell.

## Frequency window

A CML divider divides inside a window of input frequencies around twice the frequency at which it oscillates with its clock held at the bias. For the first stage with the 8 um hold pair, that free oscillation was at 3.55 GHz at fast_hot, 3.56 GHz at ff, 1.08 V and 85 C, 3.37 GHz at fast_cold, 3.19 GHz at typical, 3.00 GHz at slow_hot and 2.86 GHz at slow_cold (hand runs of 14 ns to 20 ns on the schematic). The band of 5.2 GHz to 6.9 GHz therefore lies low in the window at fast devices and high at slow ones. With the clock swing of about 0.16 V on the gates, the window at ff, 1.08 V and 85 C started at 5.2 GHz, where the crossing runs found a miscount (doc/failures/prescaler_low_band_edge.md). At 1.32 V the stage's larger swing widens the window, so fast_hot itself divided there.

More hold gain lowers both edges of the window. With the hold pair at 8.5 um, 15 ns hand runs of the prescaler deck on the schematic locked the first stage from 4.8 GHz at ff, 1.08 V and 85 C up to 7.4 GHz at slow_hot, about 7 % beyond each band edge. A 9 um pair reached 4.6 GHz but lost 7.3 GHz at slow_hot.

## Input, clock bias and first-stage tail

The input coupling, the clock bias, the first stage and its tail bias form lo_prescaler_input, so that frequency-only benches can load the tank with everything the secondary sees and leave the later stages out.

The secondary reaches the first stage through a 5 um x 5 um cap_cmim on each side (about 38 fF). With the clock gates this passes about half of the secondary's swing, 0.17 V to 0.18 V peak for 0.33 V. The clock gates are biased through rppd resistors of about 5.2 kohm to 0.85 vdd, which the prescaler makes from an rppd divider (about 3.5 kohm over 19.5 kohm, decoupled by 150 fF), as lo_buffer does for its input.

The first stage has a tail bias of its own. A tail unit on vbn needs 0.22 V of drain voltage at slow_hot to stay saturated, and the stack of load, sense pair and clock switch leaves the first-stage tails less than that at 1.08 V (see the design failure note on the tail headroom). One vbn unit therefore feeds a PMOS mirror (40 um / 1 um) into four units in parallel, which make vtail, decoupled by 150 fF. The 20 tail devices of each latch run at a quarter of the unit current, where their saturation voltage (PSP vdss) is 0.158 V at slow_hot and 0.113 V at slow_cold. The short tails see a lower drain voltage than the four-unit diode, so each latch carries about 370 uA at slow_hot and 480 uA at typical. The mirror adds 0.2 mA.

The wiring estimates in lo_div2 and lo_prescaler are the kit's cparasitic, so they follow the cap corner (0.9 at bcs, 1.1 at wcs).

## Output stage

lo_div_out is an NMOS pair with a PMOS mirror load on 3 units (300 uA), followed by two inverters. The 5 fF wire estimate on div_out stands once, in spice/lo6g.spice, as the macro's route from the prescaler to its pin. lo_prescaler carries none on its output. The mirror output falls almost to vss because the tail starves once the mirror turns off, so a plain inverter follows it without a level shift. The first inverter is small, and the second drives the counter input (sg13g2_inv_1 in the testbench).

## Start-up

With the hold gain above 1 on half the tail, the balanced operating point is unstable and each stage leaves it as soon as the clock runs. An offset on the input cannot do this job, because the clock is common to both halves of every latch. The wiring estimate in lo_div2 gives outn 1 fF more than outp for the crossover of the inverted feedback, which seeds the start deterministically. In a hand run with equal estimates the divider still started, from round-off. The testbench prints the first rising edge of div_out as start_ns.

## Testbench

benches/prescaler.spice feeds the prescaler from lo_bias with 100 uA into iref and en at vdd, as the macro does. The secondary is a sine of 0.33 V peak on each side around vdd through 100 ohm on each side, the smallest swing that the amplitude row allows. A hand run of the swing_settled deck at slow_hot and code 63, made before the changes described here, put 0.48 V a side on the secondary. div_out drives the macro's 5 fF route and sg13g2_inv_1. The run lasts 4 ns plus 203 output periods at a step of 24 points a cycle of the input.

| Figure | Measure |
|---|---|
| div_ratio | fin times the time from the first rising crossing of vdd/2 after 4 ns to the 200th after it, over 200 |
| count_error | tank cycles between those two edges less 16 times the rising edges of div_out counted between them |
| stage1_tail_v | lower of the two first-stage tail voltages, each averaged over four output periods |
| idd_ma, duty | supply current and high share of div_out over the same four periods |
| clock_max_v | highest voltage on a clock gate |
| input_cap_ff | capacitance a side at fin, from the fundamentals of input current and voltage over the same four periods |
| start_ns | first rising edge of div_out |

## Results

All figures are schematic figures with the estimated wire loads and the 8.5 um hold pair, from the prescaler runs of the CI run of `bash .ci/run` on a clean clone (`make signoff`). The seconds are those of each single-threaded ngspice run, from its deck to its log, with eight runs sharing eight cores, so they are close to CPU seconds.

| Corner | fin (GHz) | div_ratio | count_error | idd_ma | duty | stage1_tail_v | clock_max_v | input_cap_ff | start_ns | Seconds |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 5.2 | 16.0000 | 0 | 2.88 | 0.477 | 0.297 | 1.19 | 19.1 | 1.8 | 117 |
| typical | 6.9 | 16.0000 | 0 | 2.86 | 0.469 | 0.284 | 1.18 | 19.2 | 2.9 | 123 |
| slow_cold | 5.2 | 16.0000 | 0 | 2.16 | 0.479 | 0.184 | 1.09 | 20.0 | 3.0 | 125 |
| slow_cold | 6.9 | 16.0000 | 0 | 2.14 | 0.474 | 0.173 | 1.09 | 20.0 | 1.8 | 118 |
| slow_hot | 5.2 | 16.0000 | 0 | 2.30 | 0.464 | 0.201 | 1.09 | 19.6 | 3.9 | 116 |
| slow_hot | 6.9 | 16.0000 | 0 | 2.28 | 0.453 | 0.188 | 1.09 | 19.6 | 3.1 | 126 |
| fast_cold | 5.2 | 16.0000 | 0 | 3.45 | 0.490 | 0.392 | 1.28 | 18.5 | 1.4 | 129 |
| fast_cold | 6.9 | 16.0000 | 0 | 3.44 | 0.487 | 0.381 | 1.28 | 18.7 | 1.4 | 121 |
| fast_hot | 5.2 | 16.0000 | 0 | 3.63 | 0.477 | 0.403 | 1.28 | 18.2 | 1.9 | 123 |
| fast_hot | 6.9 | 16.0000 | 0 | 3.62 | 0.469 | 0.395 | 1.28 | 18.2 | 2.9 | 116 |
| fast_hot at 1.08 V | 5.2 | 16.0000 | 0 | 2.93 | 0.464 | 0.257 | 1.07 | 18.2 | 2.9 | 111 |

The rows prescaler_band_edges (15.99 to 16.01), prescaler_count (exactly 0), prescaler_count_low_supply (exactly 0 at fast_hot, 1.08 V and 5.2 GHz) and prescaler_tail (at least 0.16 V at slow_cold and slow_hot) are met at every corner they name. The lo bench puts the tank at 6.36 GHz at slow_hot and code 0, so 6.9 GHz at slow_hot is already a margin case, and the first stage locked up to 7.4 GHz there (Frequency window).

In the lo runs of the whole macro in the same CI run, with the core extracted, the function row reads 15.998 to 16.000 at codes 0, 32 and 63 at the five corners. No mismatch samples of the prescaler have been run.
