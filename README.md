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

Every figure below comes from the schematic with estimated wire loads (no block is drawn yet), from the run named in its row. "signoff run" is `signoff run signoff/lo6g.toml`, whose table lands in build/signoff/lo6g/spec/table.md. Rows not yet met are in signoff/pending.

RESULTS_TABLE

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

CPU_TABLE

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
