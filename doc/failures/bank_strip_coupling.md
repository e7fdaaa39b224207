# Bank switch strips coupling the plates

The first drawn unit tile contacted every diffusion strip of the four-finger switch over 95 % of its 3.75 um finger, so the Metal1 of plate_p's and plate_n's strips ran side by side over the whole finger, 0.35 um apart. Magic extracted 1.85 fF from plate_p to plate_n in one unit. That capacitance sits across the off switch and raised the unit's off capacitance from 3.17 fF (schematic) to 5.31 fF at typical (signoff sim layout/bank_unit.toml unit, extracted layout).

The strips of plate_p are now contacted in their upper half and those of plate_n in their lower half. Only the generator's middle contacts, 0.72 um long, still face each other. The coupling fell to 0.73 fF and the off capacitance to 5.05 fF, with the on capacitance unchanged at 8.68 fF. The uncontacted half of each strip adds about 1.5 ohm of salicided diffusion to the switch, which the capacitance-only extraction does not show and which is small beside the switch's on resistance.
