# Frequency model

lo6g_model (model/lo6g_model.sv) is a real-number SystemVerilog model of the oscillator for the trim logic's benches. It computes the lower peak of the coupled two-winding tank,

    f1 = 1 / (2 pi) sqrt(2 / (Lp Cp + Ls Cs + sqrt((Lp Cp + Ls Cs)^2 - 4 (1 - km^2) Lp Cp Ls Cs)))

with

    Cs = Cs0 + kI Itail(code) + Cbank(code) + kv (vdd - 1.2 V) + kt (T - 27 C),

and drives div_clk at f1/16 from the current code once enable has been high for the start-up time. Lp, Ls and km come from the AC extraction of the tank (lo6g.tank), Cbank(code) from an AC run of the extracted bank at each of the 64 codes, and Itail(code) from the tail's leg weights (22 units of 100 uA and one leg of 0.25, 0.5, 1, 2, 4 and 8 units on each code bit). Cp, Cs0, kI, kv and kt are fitted to transistor runs by lo6g.fit.

Cp is fitted with the rest, not taken from the tank's two AC peaks as the steps bench does. The fitted Cp is an effective primary that also carries the pull of the swing on the frequency, about 245 fF where the peaks give about 140 fF, and Cs0 becomes a negative offset of a secondary of about 600 fF. With Cp from the peaks the model missed the transistors by up to 4.7 MHz between the fit codes (doc/failures/model_cp_from_peaks.md).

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
| bank AC at 6 GHz, 64 codes | corner | Cbank(code) |
| tank AC, two sweeps | corner | Lp, Ls, km |
| kicked oscillator at codes 0, 21, 42 and 63 | corner | fit of Cp, Cs0 and kI |
| kicked oscillator at code 32 | second supply (1.20 V, or 1.32 V at typical) | fit of kv |
| kicked oscillator at code 32 | second temperature (27 C, or 85 C at typical) | fit of kt |
| trim search in Icarus, lo6g_trim around lo6g_model | corner | the code found, and the model's f1 at every code |
| kicked oscillator at codes 4, 12, 20, 28, 35, 43, 51 and 59 | corner | error_mhz, the largest \|model - transistors\| |
| kicked oscillator at the code found | corner | trim_error_mhz, \|f - 6.000 GHz\| |

Each oscillator run is lo6g less the prescaler after its first stage, kicked near its settled swing, 7.5 ns at a 0.8 ps step with trapezoidal integration, and is read over its last 10 cycles. A run whose swing still moves by more than 1 % over those cycles is made again for 13 ns. The fit refuses runs that can't determine it (lo6g.fit), and the bench fails when the search ends with error set.

## Results

From the model bench in the sign-off run `make signoff` of the CI run of `bash .ci/run` on a clean clone, with the core extracted. A run of `signoff sim signoff/lo6g.toml model` at the five corners before it gave the same figures to the last digit.

| Corner | error_mhz | at code | Code found | f at that code | trim_error_mhz | Search cycles |
|---|---|---|---|---|---|---|
| typical | 0.41 | 12 | 27 | 5.9978 GHz | 2.16 | 3,495 |
| slow_cold | 1.03 | 12 | 18 | 5.9961 GHz | 3.95 | 4,077 |
| slow_hot | 0.30 | 12 | 17 | 6.0012 GHz | 1.19 | 4,077 |
| fast_cold | 0.22 | 51 | 39 | 6.0032 GHz | 3.20 | 4,077 |
| fast_hot | 0.16 | 43 | 38 | 6.0064 GHz | 6.37 | 3,495 |

The search cycles are counted from the start pulse of the model bench's testbench to done, two more than the trim logic's own count from the edge that takes start (doc/trim_logic.md).

| Corner | Cp | Cs0 | kI | kv | kt | Fit residual |
|---|---|---|---|---|---|---|
| typical | 244.4 fF | -54.9 fF | 4.30 fF/mA | 0.60 fF/V | 0.034 fF/K | 0.05 MHz |
| slow_cold | 274.2 fF | -75.1 fF | 5.05 fF/mA | 2.70 fF/V | 0.027 fF/K | 0.39 MHz |
| slow_hot | 245.0 fF | -47.6 fF | 3.93 fF/mA | -0.54 fF/V | 0.051 fF/K | 0.00 MHz |
| fast_cold | 245.4 fF | -69.6 fF | 6.45 fF/mA | 1.83 fF/V | 0.017 fF/K | 0.11 MHz |
| fast_hot | 213.4 fF | -32.9 fF | 3.57 fF/mA | 0.20 fF/V | 0.026 fF/K | 0.11 MHz |

kv and kt are each fitted from one run at code 32, and the agreement row judges the model only at the corner's own supply and temperature, so the supply and temperature terms are not checked against further transistor runs. The drift bench measures the transistors' own drift from -40 C to 85 C.

The model's error is largest at code 12 on the slow corners, where the swing falls fastest with the code. The trimmed error stays within the half step (about 9 MHz) and the one count (1.6 MHz) of the budget. Each corner takes 15 oscillator runs, 421 CPU seconds at typical in that run.
