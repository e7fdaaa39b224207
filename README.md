# lo6g

lo6g is the 6 GHz local oscillator of a receiver synthesizer, designed at transistor level on the IHP SG13G2 kit. An NMOS cross-coupled pair drives a transformer-coupled class-F tank whose second impedance peak sits near the third harmonic and squares the drain waveform. A 6-bit bank of MIM units on the secondary trims the frequency, a tail of 100 uA units switched by code[5:4] keeps the swing inside its window across the band, a CML buffer drives the mixer's LO port and a CML divide-by-16 prescaler feeds the trim counter.

```
            iref  en                          code[5:0]
              |    |                              |
        +-----v----v---+  vbt   +---------+  +----v----------+
        |   lo_bias    |------->| lo_pair |  | lo_trim_bank  |
        +--------------+        | pair +  |  | 63 units,     |
         vbn |   vcm |  code[5:4] tail legs|  | fixed MIM     |
             |       |          +--+--+--+-+  +---+-------^---+
             |       |        dp dn|  |gp gn     |       | vcm
             |       |          +--v--v------------v---+
             |       |          | lo_xfmr (lumped)     |
             |       |          | 1.25 nH : 1.07 nH    |
             |       |          +----------+-----------+
             |       |                     | gp gn
             |       +-------------+       +---------------+
             v                     v                       v
       +-----------+         +------------------------------+
       | lo_buffer |--> lop  | lo_prescaler                 |
       +-----------+--> lon  | input, 4 x lo_div2, div_out  |---> div_out (f/16)
                             +------------------------------+
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| iref | in | 100 uA reference current into the macro |
| en | in | enable, CMOS, high is on |
| c0 to c5 | in | trim code, CMOS; the frequency falls as the code rises |
| lop, lon | out | LO drive of the mixer's LO port |
| div_out | out | tank frequency divided by 16, CMOS, for the trim counter |

## Results

Every figure below comes from the schematic with estimated wire loads, since no block is drawn yet. Each was made by the named bench in the sign-off run `signoff run signoff/lo6g.toml` (`make signoff`), which writes its table to build/signoff/lo6g/spec/table.md. Rows not met yet stand in signoff/pending with their measured values.

| Row | Limit | Typical | Worst over the five corners | Bench |
|---|---|---|---|---|
| Frequency at code 0 | at least 6.30 GHz | 6.571 GHz | 6.353 GHz, slow_hot | lo |
| Frequency at code 63 | at most 5.70 GHz | 5.554 GHz | 5.807 GHz, fast_cold (pending) | lo |
| Frequency at code 32 | | 5.996 GHz | | lo |
| Tank over prescaler output frequency, codes 0, 32, 63 | 15.99 to 16.01 | 16.000 | 15.9999 to 16.0002 | lo |
| Differential tank swing, codes 0 and 63 | at least 0.6 V | 1.058 V, 0.889 V | 0.679 V, slow_hot code 63 | lo |
| Largest device voltage from enable, codes 0 and 63 | at most 1.5 V | 1.240 V | 1.388 V, fast_cold code 0 | lo |
| Swing at codes 15, 16, 31, 32, 47, 48 | at least 0.6 V | 0.848 to 1.019 V | 0.689 V, slow_hot code 47 | swing |
| Largest device voltage at the same codes | at most 1.5 V | 1.240 V | 1.391 V, fast_cold code 16 | swing |
| Mixer LO swing, codes 0 and 63 | at least 0.5 V | 0.587 V, 0.583 V | 0.523 V, slow_hot code 63 | lo |
| Supply current with the reference, code 32 | at most 10 mA | 8.29 mA | typical only | lo |
| Start-up to 90 % of the swing, code 63 | at most 50 ns | | 16.97 ns, slow_cold | startup |
| Drift from -40 C to 85 C after a 27 C trim | at most 60 MHz | 7.5 MHz | 9.1 MHz, slow_cold | drift |
| Frequency moved by halving the step, code 0 | at most 1 MHz | | 0.67 MHz, fast_cold | step_halving |
| Phase noise at 1 MHz, Leeson estimate (stretch) | at most -108 dBc/Hz | -119.8 dBc/Hz | -117.6 dBc/Hz, slow_hot | pnoise |
| Second tank peak over the first, code 32 (stretch) | 2.7 to 3.3 | 3.115 | 3.111 to 3.118 | tank |
| Extracted Lp, Ls, km and winding Q at 6 GHz | | 1.250 nH, 1.070 nH, 0.720, 15.0 | | tank |
| Bank step between adjacent codes | at least 3 fF | 3.665 fF | 3.185 fF, fast_hot | bank_ac |
| Lowest bank Q over the codes at 6 GHz, slow corners | at least 40 | | 52.9, slow_hot | bank_ac |
| Largest bank device voltage, 0.85 V peak on each gate | at most 1.5 V | 1.204 V | 1.323 V, fast_cold | bank |
| Prescaler division at 5.2 and 6.9 GHz | 15.99 to 16.01 | 16.000 | 15.9999 to 16.0000 | prescaler |
| Mixer LO swing from the buffer at 5.2 and 6.9 GHz | at least 0.5 V | 0.593 V | 0.567 V, slow_cold | buffer |
| vcm | 0.63 to 0.77 V | 0.696 V | 0.661 V fast_hot, 0.732 V slow_cold | bias |
| Pair-tail unit current copied from vbt | 97 to 103 uA | 98.9 uA | 97.3 uA, slow_cold | bias |
| vbt within 1 % after enable | at most 15 ns | 13.1 ns | 14.7 ns, slow_hot | bias |

Every trim-step, model, trim-logic and flow row is still open: their benches are not built yet (signoff/pending).

## Set-up

On a fresh machine of this kind these two commands do all the set-up. The first runs the main job (netlists, stress measures and the whole sign-off), and the second passes the tests.

```
make signoff
make test
```

CI runs `bash .ci/run`, which installs what it uses, runs `make test` and `make signoff`, and prints signoff/pending.

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 kit under $PDK_ROOT | device models, xschem symbols |
| ngspice 45 | every bench |
| xschem | netlists of the leaf schematics into build/xschem |
| Python 3 with numpy, pytest | the lo6g package (tank extraction, bank budget, stress measures) and its tests |
| GNU make, patch | the build and the planted faults |
| signoff | the project's sign-off. Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on signoff/pending |

## CPU time of the benches at typical

The times are the seconds of one single-threaded ngspice run, measured in the sign-off run while eight runs shared eight cores, so they are close to CPU seconds. The whole sign-off run took 24 minutes on eight cores and needs about 190 CPU minutes, most of it in the 15 lo runs and the 30 swing runs.

| Bench | Run | Seconds |
|---|---|---|
| lo | typical, code 32, 56 ns at 0.8 ps | 346 |
| swing | typical, code 32, 46 ns at 2 ps | 141 |
| startup | slow_cold (its only corner), 60 ns at 1 ps | 239 |
| drift | typical, six 16 ns runs at 0.8 ps | 353 |
| step_halving | fast_cold (its only corner), 16 ns at 0.8 ps and 0.4 ps | 169 |
| prescaler | typical, 5.2 GHz | 28 |
| bank_ac | typical, 64 AC points | 17 |
| bank | typical, code 0 | 14 |
| tank | typical, two AC sweeps | 3 |
| buffer | typical, 5.2 GHz | 3 |
| pnoise | typical | 2 |
| bias | typical | 1 |

## Repository

| Folder | Holds |
|---|---|
| xschem | leaf schematics (lo_trim_bank.sch is written by make_trim_bank.py) |
| spice | the levels above the leaves and the transformer model |
| benches | ngspice decks and the mixer model |
| python/lo6g | tank extraction, bank budget, stress measures |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | pytest cases, tests/cases, tests/faults |
| doc | block notes, the design review table and the design failure notes |
