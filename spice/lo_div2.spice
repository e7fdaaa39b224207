* lo6g divide-by-two stages

* The crossover of the inverted feedback adds about 1 fF to outn. The
* imbalance gives the start from a balanced operating point a
* deterministic seed, so keep it when the estimates are redrawn.

.subckt lo_div2_large inp inn outp outn vtail vdd vss
Xmaster outn outp inp inn masterp mastern vtail vdd vss lo_latch_large
Xslave masterp mastern inn inp outp outn vtail vdd vss lo_latch_large
* wiring estimate
xwire_masterp masterp vss cparasitic c=2f
xwire_mastern mastern vss cparasitic c=2f
xwire_outp outp vss cparasitic c=3f
xwire_outn outn vss cparasitic c=4f
.ends

.subckt lo_div2_medium inp inn outp outn vbn vdd vss
Xmaster outn outp inp inn masterp mastern vbn vdd vss lo_latch_medium
Xslave masterp mastern inn inp outp outn vbn vdd vss lo_latch_medium
* wiring estimate
xwire_masterp masterp vss cparasitic c=2f
xwire_mastern mastern vss cparasitic c=2f
xwire_outp outp vss cparasitic c=3f
xwire_outn outn vss cparasitic c=4f
.ends

.subckt lo_div2_small inp inn outp outn vbn vdd vss
Xmaster outn outp inp inn masterp mastern vbn vdd vss lo_latch_small
Xslave masterp mastern inn inp outp outn vbn vdd vss lo_latch_small
* wiring estimate
xwire_masterp masterp vss cparasitic c=2f
xwire_mastern mastern vss cparasitic c=2f
xwire_outp outp vss cparasitic c=3f
xwire_outn outn vss cparasitic c=4f
.ends
