# Bank buses with unequal surroundings

In the first drawn bank every row had gp's TopMetal2 bus over its MIMs and gn's under them. The bus over a row runs beside the next row's channel of gate and bias lines, and it took the tile's side with three switch strips. The extracted bank had 119.0 fF from gp to every net but gn and 115.0 fF from gn (lo_trim_bank extracted by signoff extract), against the mirrored wiring that the plan asks for.

The buses now take turns from row to row, so gp runs over rows 0 and 2 and gn over rows 1 and 3. Every bit but bit 0, whose single unit cannot be split, has as many units with its three-strip side on gp as on gn. The two totals are now 117.1 fF and 116.8 fF.
