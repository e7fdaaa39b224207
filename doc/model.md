# Frequency model

lo6g_model (model/lo6g_model.sv) is a real-number SystemVerilog model of the oscillator for the trim logic's benches. It computes the lower peak of the coupled two-winding tank,

    f1 = 1 / (2 pi) sqrt(2 / (Lp Cp + Ls Cs + sqrt((Lp Cp + Ls Cs)^2 - 4 (1 - km^2) Lp Cp Ls Cs)))

with

    Cs = Cs0 + kI Itail(code) + Cbank(code) + kv (vdd - 1.2 V) + kt (T - 27 C),

and drives div_clk at f1/16 from the current code once enable has been high for the start-up time. Lp, Ls and km come from the AC extraction of the tank (lo6g.tank), Cbank(code) from AC runs of the extracted bank at each of the 64 codes, and Itail(code) from the tail's leg weights (22 units of 100 uA and one leg of 0.25, 0.5, 1, 2, 4 and 8 units on each code bit). Cp, Cs0, kI, kv and kt are fitted to transistor runs by lo6g.fit.

Cbank(code) is the capacitance that the tank sees through the bank's feed. The wiring between the secondary and the bank has an estimated series inductance of 18.3 pH a side (README, "Wiring inductance"), so the bank behind it looks larger as the frequency rises, and by more at the high codes. The bank is therefore read through its feed at 5.4, 6.0 and 6.6 GHz, and each code's Cbank is taken at that code's own frequency on a line of 1/C against f^2, which a series inductance makes exact. The fit starts from the bank at 6 GHz and takes each code's frequency from the fit before, three times (lo6g.steps.fit_seen). Read at 6 GHz alone, the bank would by the same formula be 1.5 fF low at code 0 (6.5 GHz) and 4.1 fF high at code 63 (5.43 GHz). The fit takes up part of that in Cs0 and kI, but on an ideal tank behind 40 pH of loop it still left 2.2 MHz between its codes, where each code's own frequency leaves under 0.2 MHz (tests/test_steps.py). The model's form and its SystemVerilog are unchanged, since the inductance is folded into Cbank.

Cp is fitted with the rest, not taken from the tank's two AC peaks as the steps bench does. The peaks give the small-signal primary, about 154 fF at typical, while the oscillator runs with the large-signal capacitance of the pair's drains and the pull of its harmonics on the frequency, which the fit carries as a larger Cp and a smaller Cs0. With the feed's inductance in the bank, the fit at typical moved from 244 fF and -55 fF to 222 fF and -23 fF, nearer the tank as drawn. With Cp from the peaks, the steps bench's fit in the same CI run left residuals of 1.5 to 2.5 MHz at its four codes over the five corners, against 0.05 to 0.58 MHz for the model bench's free fit, and in an earlier design the model then missed the transistors by up to 4.7 MHz between the fit codes (doc/failures/model_cp_from_peaks.md). Cp therefore stays free, so that the 5 MHz of model_agreement keeps its margin.

## Interface

| Port | Direction | Description |
|---|---|---|
| enable | in | div_clk runs from startup_ns after enable rises, and is 0 while enable is low |
| code[5:0] | in | trim code, read at every half period of div_clk |
| div_clk | out | f1/16 |

| Plusarg | Default | Description |
|---|---|---|
| +lo6g_parameters=FILE | required | the fitted parameters of one corner, as lo6g.fit writes them |
| +lo6g_vdd=V | the file's conditions line | supply |
| +lo6g_temperature=C | the file's conditions line | temperature |
| +lo6g_startup_ns=T | 15 | time from enable to the first div_clk edge |

The parameters are module variables, so a testbench may move them (the logic bench sets cs0 to place f(32) where a case needs it), and the function frequency(code) returns f1 in Hz. The model stops with $fatal when asked for a supply or temperature whose term the fit did not determine. The parameter file holds one name and value a line (lp_h, ls_h, km, cp_f, cs0_f, ki_f_per_a, kv_f_per_v, kt_f_per_k), the ranges of the fit's supplies and temperatures, the fitted names, the corner's own conditions, and cbank_f and itail_a for each code. tests/cases/model_CORNER.txt are the model bench's files from the run below, copied for the logic bench.

## Model bench

`python3 -m lo6g.model` is the bench "model" of signoff/lo6g.toml and runs once at each corner, with lo_pair and lo_trim_bank extracted. It makes these runs, in order.

| Run | Conditions | Use |
|---|---|---|
| bank AC through its feed at 5.4, 6.0 and 6.6 GHz, 64 codes | corner | Cbank(code) at each code's frequency |
| tank AC, two sweeps | corner | Lp, Ls, km |
| kicked oscillator at codes 0, 21, 42 and 63 | corner | fit of Cp, Cs0 and kI |
| kicked oscillator at code 32 | second supply (1.20 V, or 1.32 V at typical) | fit of kv |
| kicked oscillator at code 32 | second temperature (27 C, or 85 C at typical) | fit of kt |
| trim search in Icarus, lo6g_trim around lo6g_model | corner | the code found, and the model's f1 at every code |
| kicked oscillator at codes 4, 12, 20, 28, 35, 43, 51 and 59 | corner | error_mhz, the largest \|model - transistors\| |
| kicked oscillator at the code found | corner | trim_error_mhz, \|f - 6.000 GHz\| |

Each oscillator run is lo6g less the prescaler after its first stage, kicked near its settled swing, 7.5 ns at a 0.8 ps step with trapezoidal integration, and is read over its last 10 cycles. A run whose swing still moves by more than 1 % over those cycles is made again for 13 ns. The fit refuses runs that can't determine it (lo6g.fit), and the bench fails when the search ends with error set.

## Results

From the model bench in the sign-off run `make signoff` of the CI run of `bash .ci/run` on a clean clone, with the core extracted and the feeds' estimated wiring in series.

| Corner | error_mhz | at code | Code found | f at that code | trim_error_mhz | Search cycles |
|---|---|---|---|---|---|---|
| typical | 0.41 | 12 | 26 | 5.9941 GHz | 5.94 | 4,077 |
| slow_cold | 0.63 | 12 | 17 | 6.0008 GHz | 0.83 | 4,077 |
| slow_hot | 0.11 | 35 | 16 | 5.9972 GHz | 2.81 | 4,077 |
| fast_cold | 0.40 | 12 | 38 | 5.9984 GHz | 1.65 | 4,077 |
| fast_hot | 0.24 | 12 | 37 | 5.9972 GHz | 2.84 | 3,495 |

The search cycles are counted from the start pulse of the model bench's testbench to done, two more than the trim logic's own count from the edge that takes start (doc/trim_logic.md).

| Corner | Cp | Cs0 | kI | kv | kt | Fit residual |
|---|---|---|---|---|---|---|
| typical | 222.1 fF | -23.0 fF | 1.42 fF/mA | -0.21 fF/V | 0.047 fF/K | 0.32 MHz |
| slow_cold | 246.9 fF | -35.5 fF | 1.69 fF/mA | 1.93 fF/V | 0.046 fF/K | 0.58 MHz |
| slow_hot | 230.4 fF | -29.3 fF | 3.40 fF/mA | -2.99 fF/V | 0.072 fF/K | 0.05 MHz |
| fast_cold | 227.9 fF | -39.3 fF | 2.73 fF/mA | 1.31 fF/V | 0.022 fF/K | 0.29 MHz |
| fast_hot | 199.4 fF | -12.1 fF | 1.56 fF/mA | -0.30 fF/V | 0.035 fF/K | 0.15 MHz |

kv and kt are each fitted from one run at code 32, and the agreement row judges the model only at the corner's own supply and temperature, so the supply and temperature terms are not checked against further transistor runs. The drift bench measures the transistors' own drift from -40 C to 85 C.

The model's error is largest at code 12 at most corners, where the swing falls fastest with the code. The trimmed error stays within the half step (about 9 MHz) and the one count (1.6 MHz) of the budget. Each corner takes 15 oscillator runs, 949 CPU seconds at typical in that run (README, CPU time).
