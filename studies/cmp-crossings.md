# cmp at the corner crossings

The comparator's benches ran once on the extracted cell at the six crossings of the locked
corners, outside CI, with the crossing runner:

    python3 studies/crossings.py cmp_decide cmp_leak --jobs 2

The runner lets signoff assemble each bench at tt on build/extracted/cmp.spice and swaps the
corner lines for those of each crossing. `make crossings` runs the same benches among the others.
The layout is that of commit 1bf799c (tail 1 µm by 1.53 µm), and the leakage bench is the one
that accepts either state of the SR latch while STB is low.

`cmp_decide` finds the threshold by bisection on the first strobe, then steps INP 1 mV either
side of it for four cycles at fs, so each decision flips the SR latch. `cmp_leak` solves the
precharged and the latched state as operating points. The bar of each row is given in
doc/cmp.md.

| Crossing | Process, temperature, supply, passives | Decision (ns) | Offset without mismatch (mV) | Clocked idd (µA) | Leakage, STB low (pA) | Leakage, STB high (pA) |
|---|---|---|---|---|---|---|
| ss_cold_3v6 | ss, −40 °C, 3.6 V, wcs | 5.18 | 33.9 | 0.105 | 0.032 | 0.040 |
| ff_hot_3v0 | ff, 85 °C, 3.0 V, bcs | 5.46 | 39.3 | 0.086 | 134 | 249 |
| ss_cold_3v0 | ss, −40 °C, 3.0 V, wcs | 4.69 | 38.5 | 0.075 | 0.021 | 0.030 |
| ff_hot_3v6 | ff, 85 °C, 3.6 V, bcs | 5.62 | 36.1 | 0.115 | 166 | 308 |
| ss_hot_bcs | ss, 85 °C, 3.0 V, bcs | 7.02 | 38.2 | 0.078 | 7.5 | 13.3 |
| ff_cold_wcs | ff, −40 °C, 3.6 V, wcs | 3.82 | 34.2 | 0.115 | 1.67 | 3.32 |

Every decision went the right way (`states_right = 4`), and every crossing meets the decision
bar of 20 ns and the leakage bar of 10 nA. The slowest decision stays at ss_hot's 7.02 ns, since
the passives do not load the cell. The leakage peaks at ff, 85 °C and 3.6 V with 308 pA, about
0.3 % of the comparator's 0.1 µA in the supply plan. The clocked current misses the 0.1 µA goal
at 3.6 V, by 5 % at ss and 15 % at ff, as it does at ff_cold. The offset without mismatch stays
within 33.9 to 39.3 mV, so the drawn cell's asymmetry, not the process, sets it.

A first run of `cmp_leak` at ss_cold_3v0 printed `held = 0` and no leakage: its operating point
with STB low settled with Y low, which the bench then took for a cell that does not hold. The
bench now accepts either state of the SR latch while STB is low, and the second run above holds.
