# Trim logic

lo6g_trim finds the code at which the oscillator runs nearest 6.000 GHz. It counts rising edges of div_clk, the prescaler's output at the tank frequency over 16, for 512 cycles of the 50 MHz reference (10.24 us). At 6.000 GHz that is 3840 counts, and one count is 1.5625 MHz. The search sets the six code bits from the MSB, then measures the other code of the final pair and keeps the one whose count is nearer 3840. The logic is plain synthesisable SystemVerilog in rtl/lo6g_trim.sv, with one clock in each always block, no latches and no initial blocks.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | in | 1 | 50 MHz reference |
| rst_n | in | 1 | reset, active low, asserted asynchronously and released through a synchroniser in each domain |
| start | in | 1 | one-cycle pulse in the clk domain that starts a search |
| div_clk | in | 1 | tank frequency over 16, up to 430 MHz, asynchronous to clk |
| code | out | 6 | oscillator code, 32 after reset, with the frequency falling as the code rises |
| done | out | 1 | high from the end of a search until the next start or reset |
| busy | out | 1 | high from start until the search ends |
| error | out | 1 | valid with done, set by a stalled handshake or a target outside the range |

A start while busy is ignored, so a search always runs to its end. A start after done begins a new search and clears done and error.

## States

| State | Cycles | Action |
|---|---|---|
| IDLE | until start | outputs hold until start loads code 32 and sets busy |
| SETTLE | 64 | waits after start and after every code change. A bit that turns off leaves its plates below vcm for longer than this wait, so the first window after it counts low while they recover. |
| WINDOW | 512 | window high while the div_clk domain counts edges |
| REQUEST | until the acknowledge is seen | request high until the acknowledge is seen, when the count is copied into the clk domain |
| RELEASE | until the acknowledge falls | request low until the acknowledge falls, then the next trial code, the neighbour code or FINISH |
| FINISH | 1 | keeps the nearer code of the pair, sets done and error, clears busy |

One 10-bit timer serves the settle, the window and the time-out. It restarts at 0 when a window opens and runs on through REQUEST and RELEASE.

## Crossing

The edge counter has 13 bits and runs in the div_clk domain. The window level reaches that domain through two flops, and a third flop marks its first cycle, in which the counter loads 1. The counter counts every div_clk edge at which the synchronised window is high and stands still otherwise. It is built of three sections of 4, 4 and 5 bits, each above the lowest taking a registered carry from the one below, so that no path holds a 13-bit incrementer at 2.0 ns (doc/failures/edge_counter_setup.md). A carry reaches the top section two edges late, and the count is final two edges after the window closes. The request also crosses through two flops. The div_clk domain raises the acknowledge once it sees the request with the window already closed, and drops it when the request falls. The acknowledge returns through two flops. The clk domain copies the count in the cycle after it sees the acknowledge, when the count has not moved for at least two reference cycles, so no multi-bit value is sampled while it moves. The counter keeps its value until the first edge of the next window, which opens only after the acknowledge has fallen.

The div_clk domain has a reset synchroniser of its own. rst_n clears it at once whether div_clk runs or not, and it stays in reset until div_clk has run two edges.

## Search

| Step | Trial code | Kept when |
|---|---|---|
| bits 5 to 0 | kept bits with the current bit set | count above 3840 (the frequency is still too high) |
| neighbour | the code of the pair (c, c + 1) not measured yet, or 62 when c is 63 | nearer 3840 |

A count of exactly 3840 drops the bit. After the six bits the SAR result c and c + 1 form the final pair. When bit 0 was dropped at a nonzero c, both codes have been measured, c when its lowest set bit was kept and c + 1 in the last window, and no neighbour window is needed. When bit 0 was kept, c + 1 is measured. When every bit was dropped, code 0 is measured, and when every bit was kept, code 62 is measured and the pair is (62, 63).

**Tie rule.** When both codes of the pair are equally far from 3840 in counts, the lower code (the higher frequency) is kept.

**One step.** A step is the count difference between the two codes of the final pair. The search ends with error when the kept code's count is more than one step from 3840. A target inside the range leaves about half a step at most, so the error marks a target beyond code 0 or code 63 by more than the step there. On the five corner models the end steps are 20.5 MHz to 23.1 MHz between codes 0 and 1 (13 to 15 counts) and 12.8 MHz to 13.4 MHz between codes 62 and 63 (8 to 9 counts).

## Errors

| Case | Ends the search | Code shown |
|---|---|---|
| no acknowledge, or no release of it, within 1,024 cycles of the window's opening (div_clk stopped or absent) | 1,024 cycles after the window opened | the trial of that window |
| the acknowledge still high at the end of a settle (div_clk stopped during a handshake) | at the end of the settle | the trial about to be measured |
| the kept code's count more than one step from 3840 | at FINISH | 0 or 63 |

## Search length

Each window takes 582 reference cycles from the start of its settle to the start of the next: 64 of settle, 512 of window, 3 until the acknowledge is seen and 3 until its release is seen. With div_clk between 325 MHz and 430 MHz the acknowledge rises within three div_clk periods (under 10 ns) of the request, well inside a reference cycle, so the figures hold across the band, apart from a cycle that a metastable synchroniser may add now and then. The search is counted from the clk edge that takes start to the edge that sets done.

| Search | Windows | Cycles | Time |
|---|---|---|---|
| longest (bit 0 kept, or every bit dropped or kept) | 7 | 4,075 | 81.5 us |
| bit 0 dropped at a nonzero code | 6 | 3,493 | 69.9 us |
| div_clk idle | 1 | 1,088 | 21.8 us |

Enable must lead start by at least 1 us. The 64-cycle settle (1.28 us) covers a start-up of 1 us even when start comes with enable, as the late_start case shows.

## Bench

benches/lo6g_trim_tb.sv runs lo6g_trim around the real-number model lo6g_model in Icarus (iverilog -g2012). The model's parameters for each corner stand in tests/cases/model_CORNER.txt. The model loads one file a run, so `python3 -m lo6g.logic --dir DIR` runs the bench once for each of the five corners, with every case at typical and the corner search alone at the other four, and adds their failed checks. Each check that fails prints a FAIL line with its case, and a limit of 100,000 reference cycles ends a run with $fatal. Cases that move the model set its cs0 by a 60-step bisection on its frequency at one code and restore it afterwards. The locked source is a stand-in for div_clk that gives exactly 3840 + offset + 12 (32 - code) edges in any 512 reference cycles. The reset test, benches/lo6g_trim_reset_tb.sv, holds start low and checks code, done, busy and error on two copies of the logic, one with div_clk held low and one with div_clk at 375 MHz, in reset with clk stopped, in reset with clk running and at each of the 100 cycles after the release.

| Case | Set-up | Expected | Result |
|---|---|---|---|
| corner | each corner's parameters, enable 1 us before start | done, no error, busy low, at most 4,075 cycles, \|f - 6 GHz\| within one count of the model's nearest code | see below |
| start_while_busy | typical, a second start 1,000 cycles in | the same code and length as the corner search | code 27, 3,493 cycles |
| idle_low, idle_high | div_clk held low, then high | done with error within 1,088 cycles, busy low | error at 1,088 cycles, code 32 |
| stalled_handshake | div_clk stops after the first acknowledge rises, then a second start | error within 1,088 cycles, then error within the settle | error at 1,088 and at 64 cycles |
| late_start | f(32) at 6.025 GHz, start with enable, start-up 1 us | MSB kept, SAR ends at 33, nearest code, no error | trials 32 48 40 36 34 33 34, code 33 at +7.619 MHz |
| reset_in_window | reset for 4 cycles in the middle of the first window, then a new search | outputs at their reset values, then a correct search | code 27, 3,493 cycles |
| above_range | f(63) at 6.040 GHz | error, code 63 | error, code 63 |
| below_range | f(0) at 5.960 GHz | error, code 0 | error, code 0 |
| exact_target | locked source, 3840 counts at code 32 | MSB dropped (second trial 16), code 32 | trials 32 16 24 28 30 31 32, code 32 |
| one_above_target | locked source, 3841 counts at code 32 | MSB kept (second trial 48), code 32 | code 32, 3,493 cycles |
| tie | locked source, 3846 at code 31 and 3834 at code 32 | code 31 | code 31 |
| near_above_range, near_below_range | locked source, code 63 at 3848, code 0 at 3832 | no error, code 63 and code 0 | no error, codes 63 and 0 |

## Results

As run by `python3 -m lo6g.logic`, all five corners and the reset test take about 9 s of CPU.

| Corner | Code | Frequency | Offset | Model's nearest code | Cycles |
|---|---|---|---|---|---|
| typical | 27 | 5.9943 GHz | -5.724 MHz | 27 | 3,493 |
| slow_cold | 18 | 5.9923 GHz | -7.703 MHz | 18 | 4,075 |
| slow_hot | 17 | 5.9984 GHz | -1.631 MHz | 17 | 3,493 |
| fast_cold | 39 | 6.0007 GHz | +0.736 MHz | 39 | 3,493 |
| fast_hot | 38 | 6.0047 GHz | +4.679 MHz | 38 | 3,493 |

| Figure | Result |
|---|---|
| failures | 0 |
| unknown_outputs | 0 |

The planted fault tests/faults/trim_keeps_bit_at_target.patch keeps a bit at a count of exactly 3840. With it the bench reports 1 failure, in exact_target, whose second trial becomes 48.

## Not shown by the bench

The bench is a zero-delay RTL simulation, so it cannot see faults of the crossing itself. A synchroniser with one stage left out, an acknowledge that no longer waits for the window to close, or a div_clk-domain reset that never releases without div_clk were each tried on a copy of the RTL and passed the bench. No run here checks the two-flop synchronisers or the handshake's order beyond the flow's timing of the crossing (flow/README.md), and no gate-level simulation of the routed logic is run.
