# Extracted core ten times slower than its schematic

Magic extracts every finger of a drawn transistor as a device of its own, so the extracted lo_trim_bank holds 444 MOS fingers (252 of them in the 63 switches, the rest in the dummy ring) and lo_pair about 130, against 75 and 15 devices in their schematics. With 2,826 extracted capacitors on top, a 0.3 ns transient of the oscillator at typical took 27.8 s with ngspice's default Sparse 1.3 solver, 9.6 s with KLU, and 2.1 s for the schematic. The same number of time points and iterations was taken in each, so the time went into the matrix factorisation and the device evaluations, and the sign-off would have needed several hundred CPU minutes.

The sign-off now simulates the extracted netlists through python/lo6g/reduce.py, which drops the dummy devices whose terminals all sit on one net and merges the fingers of each device (same gate, bulk, length and channel nets) into one device with ng fingers and the summed areas and perimeters, the form in which the kit's MOS model takes an extracted multi-finger device. Every capacitor is kept. KLU solves every bench but the phase-noise estimate, whose .noise analysis KLU breaks. The same 0.3 ns run then took 1.9 s. KLU has no absolute pivot tolerance, so in some operating points it reports a node as singular (the noise node of an off PSP device, the flow node of an r3_cmc resistor, the bias line vbt before its devices turn on) and then converges by gmin or source stepping. The project's ngspice runner passes a singular matrix only where such stepping completed, and fails one in an analysis that does not step, such as AC, and a failed source stepping (tests/test_spice.py).

The merge is not neutral. For the same total areas and perimeters the model reads less drain capacitance when ng is above 1 than for the fingers one by one (4.43 fF against 5.17 fF for two 3.75 um fingers at 0.7 V, a test deck of the kit's model), so the merged bank reads 383.8 fF at code 0 against 403.9 fF for Magic's per-finger netlist at typical (core_bank bench), and the same 657.9 fF at code 63, where the switches are on. Merging into one finger of the summed width instead keeps the capacitance but moves the on current by 6 %, since the model computes the channel per finger. The ng form is also the form of the schematic, where the kit computes the junctions of a shared-diffusion device from w and ng. The bank is sized on the merged netlist, and the per-finger figure is kept here as the extent of that modelling choice.
