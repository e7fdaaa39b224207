# Extracted bank far above its schematic at code 0

The plan allowed about 9 fF of plate parasitics at code 0 (about 0.14 fF a unit). The drawn unit tile adds 1.88 fF to the off capacitance and 1.46 fF to the on capacitance of a unit at typical (5.05 fF and 8.68 fF extracted, 3.17 fF and 7.22 fF schematic). About 1.3 fF of both comes from the unit's share of the gp and gn buses on TopMetal2 (0.70 fF from gp to gn and 1.1 fF from each bus to the substrate), the rest of the off excess from the plates' coupling to each other, to the substrate and to the gate line. The whole extracted bank gives 527.4 fF at code 0 and 756.7 fF at code 63 at typical, against 396.9 fF and 652.2 fF for the schematic, so its range is 229 fF against 255 fF.

The bank_c_code0 row of signoff/lo6g_core.toml fails until the bank is sized from the extracted unit, as the plan foresees. A tile with 3.3 um MIMs gives 5.41 fF off and 9.96 fF on (extracted, typical), so about 3.16 um gives the schematic's step of 4.05 fF with about 5.2 fF off. With about 12 fF of bank wiring outside the units, code 0 then keeps about 57 fF for the fixed MIM against 197 fF now.
