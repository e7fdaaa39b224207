# Benches slowed by the bank's floating nets

With the bank redrawn, every bench that simulates it ran 2.0 to 2.6 times longer than before and pnoise 26 times longer, and the CI run took 404 CPU minutes against a budget of about 200. The feeds' series inductors, added at the same time, were suspected first, but the lo deck at typical, code 0, ran as long with them replaced by resistors (196 s against 189 s).

The cause was the extracted bank itself. Magic writes the body of each rhigh segment as a net of its own, which only capacitors touch and which it ties to 0 through 1e15 ohm, with about 1.8 fF to vss and a few aF to its neighbours. Three segments a resistor made 648 such nets where there were 216, and the joints' capacitors, split between the chain's two ends, grew the bank from 2,701 capacitors to 10,100. Each step of a transient factors a matrix with all of those nets, and Sparse 1.3, which pnoise's .noise needs, filled in far worse than KLU.

python/lo6g/reduce.py now sums the capacitors between the same two nets and takes out each net that only capacitors touch by the star-mesh transform, C_ij = C_i C_j / sum(C). That is exact for a net that holds no charge but its capacitors', in AC and in transient alike. The bank then has 2,953 capacitors and no floating net, and holds 79 % of the capacitance that Magic extracts, the rest being the bodies' capacitance to vss, which reached the circuit only through aF.

The lo deck of signoff sim at typical, code 0, rerun by hand with each bank, gave the same figures to seven digits (6.49844 GHz and 0.87586 V) and took 165 s against 250 s, as long as a run of the design before the redraw under the same load. pnoise at typical took 7.6 s against 725 s and read the same tank resistance, 410.0 ohm, and the bank bench took 18 s against 26 s.
