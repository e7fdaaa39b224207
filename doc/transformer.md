# Tank transformer model

The tank transformer lo_xfmr (spice/lo_xfmr.spice) is a lumped model that sits outside the drawn core. It follows the frequency-independent spiral model of Cao et al., "Frequency-independent equivalent-circuit model for on-chip spiral inductors" (IEEE JSSC, 2003), in the form that Patra et al. use for a transformer in "Characterization and Analysis of On-Chip Microwave Passive Components at Cryogenic Temperatures" (IEEE JEDS, 2020), Section IV-A.

Each winding is split into two halves about its centre tap. A half is a series resistance, a skin branch (a resistor in parallel with a small inductor, so that the loss rises with frequency) and the half inductance. The two halves of a winding couple with k = 0.4, and every primary half couples to every secondary half with the same k, as in a symmetric interleave. Each terminal has an oxide capacitor to its own substrate node, which goes to sub through a substrate resistor and capacitor. Interwinding capacitors join the in-phase terminals (p1 to s1, p2 to s2), and a small capacitor across each winding stands for the underpass and the turn-to-turn coupling.

| Port | Connects to |
|---|---|
| p1, p2 | primary, the pair's drains (dp, dn) |
| pct | primary centre tap, vdd |
| s1, s2 | secondary, the pair's gates (gp, gn) |
| sct | secondary centre tap, vdd |
| sub | substrate, vss |

The dots are on p1 and s1, so driving p1 positive drives s1 positive and the extracted km is positive.

## Values

| Element | Primary | Secondary |
|---|---|---|
| half inductance | 424.8 pH | 364.3 pH |
| series resistance, each half | 0.812 ohm | 0.705 ohm |
| skin resistance, each half | 1.015 ohm | 0.882 ohm |
| skin inductance, each half | 32.3 pH | 28.1 pH |
| coupling of the two halves | 0.4 | 0.4 |
| oxide, each terminal / centre tap | 16 fF / 32 fF | 14 fF / 28 fF |
| substrate R, each terminal / centre tap | 3.9 kohm / 1.95 kohm | 4.4 kohm / 2.2 kohm |
| substrate C, each terminal / centre tap | 6 fF / 12 fF | 5.3 fF / 10.6 fF |
| across the winding | 8 fF | 8 fF |

The four primary-to-secondary couplings are 0.512 each, and the interwinding capacitors are 12 fF each.

The series resistors carry the TopMetal2 temperature coefficient of 3800 ppm/K (SG13G2 Process Specification, Section 2.13) and the skin resistors half of it, both referred to 27 C through their own tnom. The model has no process spread, because the specification defines the windings by their values.

## How the values were found

The capacitances were set first. The oxide capacitance assumes about 64 fF (primary) and 56 fF (secondary) of TopMetal2 winding over the substrate. As in the π sections of the cited model, a quarter of it sits at each terminal and half at the centre tap, which collects the inner ends of both halves. The substrate resistor and capacitor keep the ratios of the room-temperature column of Table 2 in the cited study (R_sub C_ox near 62 ps, C_sub near 0.38 C_ox). The skin resistance is 1.25 times the series resistance with its corner at 5 GHz.

The half inductances, the primary-to-secondary coupling and the two resistance scales were then iterated against the extraction at 6 GHz, each scaled by the ratio of its target to the extracted figure, until all five were within 0.05 %. The iteration was a scratch loop around lo6g.extract and is not kept. The values were then rounded to the figures in the table and extracted again.

## Extracted figures

The figures come from an AC sweep of the model alone with both centre taps and sub at AC ground, each winding driven in turn by 1 A while the other is open. L is Im{Z11}/ω, Q is Im{Z11}/Re{Z11} and km is Im{Z21}/sqrt(Im{Z11} Im{Z22}), at 6 GHz.

    python3 -m lo6g.extract tests/cases/lo_xfmr_alone.spice --port1 p1 p2 --port2 s1 s2 --freq 6e9 --temp 27

| Temperature | Lp | Ls | km | Q primary | Q secondary |
|---|---|---|---|---|---|
| -40 C | 1.2456 nH | 1.0661 nH | 0.7226 | 17.61 | 17.62 |
| 27 C | 1.2498 nH | 1.0698 nH | 0.7201 | 15.00 | 15.00 |
| 85 C | 1.2531 nH | 1.0727 nH | 0.7182 | 13.37 | 13.36 |

At 27 C all five figures are within 0.05 % of the targets (1.25 nH, 1.07 nH, 0.72, Q 15). The inductance moves by about 0.3 % each way with temperature because the current shares the skin branch differently as its resistance changes. The cited study (Section IV-A) reports the same trend, a lower internal inductance at higher conductivity.

The inductance at 6 GHz already contains the effect of the model's own capacitance. The primary reads 1.2527 nH with Q 4.6 at 1 GHz and 1.5647 nH with Q 20.9 at 18 GHz (the same command with --freq 1e9 or 18e9), and its self-resonance with the secondary open is at 36.1 GHz (--peaks 1 --stop 60e9 --points 5951). So the tank capacitance that puts f1 at 6 GHz is only the capacitance outside the model.

## Tank with ideal loads

With ideal 156 fF across the drains and 549 fF across the gates (tests/cases/tank_ideal.spice), the tank bench gives the figures below.

    python3 -m lo6g.tank --header tests/cases/header_typical.spice --netlist tests/cases/no_cells.spice \
        --deck tests/cases/tank_ideal.spice --dir build/tank_ideal

| Temperature | f1 | f2 | peak ratio | \|Z11\| at f1 | \|Z11\| at f2 |
|---|---|---|---|---|---|
| -40 C | 6.0021 GHz | 17.789 GHz | 2.964 | 741 ohm | 519 ohm |
| 27 C | 5.9933 GHz | 17.765 GHz | 2.964 | 633 ohm | 433 ohm |
| 85 C | 5.9862 GHz | 17.742 GHz | 2.964 | 565 ohm | 380 ohm |

The -40 C and 85 C rows use the same command with a header that sets that temperature. The coupled-tank equation (lo6g.budget.peaks) gives 5.998 GHz and 17.980 GHz for the same values, a ratio of 2.998. The first peak agrees within 0.1 %. The second is 1.2 % lower because the model's inductance has risen by 18 GHz. Its height is about two thirds of the first, because the primary's Re{Z11} grows from 3.1 ohm at 6 GHz to 8.5 ohm at 18 GHz with the skin branch, the substrate and the self-capacitance. The transformer alone moves f1 by 16 MHz between -40 C and 85 C.
