# gm/ID tables and their agreement with ngspice

`make check-op` (`skold check-op`) writes this page into build/doc/ from the tables that `make` builds in build/tables and the bias points of tests/cases/op_points.toml, and `make reports` copies it here. signoff compares the copy with each fresh build, so edit the points, not this page.

skold sweeps sg13_hv_nmos and sg13_hv_pmos once at each locked corner and sizes from the sweeps. For each bias point below it finds the width and VGS that give the point's gm/ID and current, predicts gm, gds and Cgg from the table, and runs an ngspice .op of that device at that bias. Cgg is the model's cgg plus its source and drain overlap capacitances. A figure passes when the prediction is within 10 % of ngspice.

Between the sweeps the lookup blends in 1/W, because current and capacitance per um go as a + b/W, and takes a cubic in log L through the four nearest lengths, because VT rises and falls again below 1 um. Across VSB it takes a cubic in sqrt(p + VSB) through the four body biases, with p fitted to the vt column of each width, length and VDS, so that VGS follows the body effect. A point that misses must be listed in signoff/pending as skold:miss:gmid_op_pointN with its cause, N being its place in the points file.

## Tables

| File | Rows | Size |
|---|---:|---:|
| build/tables/ff_cold/sg13_hv_nmos.csv | 464724 | 72.1 MB |
| build/tables/ff_cold/sg13_hv_pmos.csv | 464724 | 72.0 MB |
| build/tables/leakage/sg13_hv_nmos.csv | 110112 | 3.0 MB |
| build/tables/leakage/sg13_hv_pmos.csv | 110112 | 3.0 MB |
| build/tables/on_ss_hot/sg13_hv_nmos.csv | 488 | 0.0 MB |
| build/tables/on_ss_hot/sg13_hv_pmos.csv | 488 | 0.0 MB |
| build/tables/ss_hot/sg13_hv_nmos.csv | 464724 | 71.9 MB |
| build/tables/ss_hot/sg13_hv_pmos.csv | 464724 | 72.0 MB |
| build/tables/tt/sg13_hv_nmos.csv | 464724 | 72.0 MB |
| build/tables/tt/sg13_hv_pmos.csv | 464724 | 72.0 MB |

## Worst error at each corner

| Corner | Figure | Worst error | Point | Predicted | ngspice |
|---|---|---:|---:|---:|---:|
| tt | gm | 5.60 % | 8 | 2.9676e-4 | 3.1435e-4 |
| tt | gds | 6.64 % | 8 | 8.4429e-6 | 9.0439e-6 |
| tt | cgg | 2.67 % | 8 | 5.5904e-15 | 5.4449e-15 |
| ss_hot | gm | 2.79 % | 1 | 2.4211e-5 | 2.4905e-5 |
| ss_hot | gds | 3.29 % | 25 | 1.9959e-6 | 1.9324e-6 |
| ss_hot | cgg | 1.85 % | 4 | 7.6614e-15 | 7.5224e-15 |
| ff_cold | gm | 13.20 % | 4 | 7.2879e-5 | 8.3965e-5 |
| ff_cold | gds | 13.57 % | 4 | 1.0720e-6 | 1.2404e-6 |
| ff_cold | cgg | 0.97 % | 31 | 1.6759e-14 | 1.6597e-14 |

## Bias points

| Point | Device | gm/ID (1/V) | ID (uA) | L (um) | VDS (V) | VSB (V) | Finger (um) | Worst error |
|---:|---|---:|---:|---:|---:|---:|---:|---:|
| 1 | nmos | 20 | 1.25 | 1 | 1.7 | 0 | 1 | 2.80 % |
| 2 | nmos | 22 | 1 | 4 | 1.3 | 0.3 | 2 | 0.84 % |
| 3 | nmos | 15 | 12.5 | 0.45 | 1.65 | 0 | 1 | 0.51 % |
| 4 | nmos | 12 | 4 | 0.7 | 2.1 | 0.9 | 5 | 13.57 % |
| 5 | nmos | 12 | 10 | 2.5 | 0.9 | 0 | 1.5 | 0.78 % |
| 6 | nmos | 10 | 2 | 8 | 1.7 | 1.2 | 1 | 0.30 % |
| 7 | nmos | 8 | 20 | 1.2 | 2.5 | 0 | 5 | 0.69 % |
| 8 | nmos | 6 | 50 | 0.45 | 3.3 | 0 | 2 | 6.64 % |
| 9 | nmos | 5 | 30 | 3.5 | 1.7 | 1.5 | 5 | 0.28 % |
| 10 | nmos | 18 | 2 | 1.8 | 0.5 | 0.6 | 3 | 1.55 % |
| 11 | nmos | 14 | 8 | 6 | 2.9 | 0 | 1 | 0.16 % |
| 12 | nmos | 9 | 37.5 | 0.9 | 1.1 | 0.4 | 4 | 2.76 % |
| 13 | pmos | 17 | 1.25 | 1 | 1.7 | 0 | 1 | 0.27 % |
| 14 | pmos | 18 | 1 | 4 | 1.3 | 0.3 | 2 | 1.05 % |
| 15 | pmos | 15 | 18.75 | 0.4 | 1.65 | 0 | 1 | 0.24 % |
| 16 | pmos | 12 | 4 | 0.7 | 2.1 | 0.9 | 5 | 0.31 % |
| 17 | pmos | 12 | 5 | 2.5 | 0.9 | 0 | 1.5 | 0.16 % |
| 18 | pmos | 10 | 1 | 8 | 1.7 | 1.2 | 1 | 0.12 % |
| 19 | pmos | 8 | 10 | 1.2 | 2.5 | 0 | 5 | 0.06 % |
| 20 | pmos | 6 | 20 | 0.4 | 3.3 | 0 | 2 | 0.78 % |
| 21 | pmos | 5 | 10 | 3.5 | 1.7 | 1.5 | 5 | 0.01 % |
| 22 | pmos | 18 | 1 | 1.8 | 0.5 | 0.6 | 3 | 1.86 % |
| 23 | pmos | 14 | 4 | 6 | 2.9 | 0 | 1 | 0.22 % |
| 24 | pmos | 9 | 8 | 0.9 | 1.1 | 0.4 | 4 | 1.66 % |
| 25 | nmos | 15.5 | 6.5 | 0.52 | 3.1 | 0.1 | 1 | 6.31 % |
| 26 | pmos | 16 | 0.75 | 1.22 | 2.7 | 0.3 | 2 | 1.98 % |
| 27 | nmos | 16.5 | 1.6 | 3.87 | 2.3 | 0.5 | 5 | 2.49 % |
| 28 | pmos | 17 | 0.9 | 0.69 | 1.9 | 0.7 | 1.5 | 0.48 % |
| 29 | nmos | 17.5 | 2.2 | 1.73 | 1.5 | 0.9 | 3 | 0.99 % |
| 30 | pmos | 18 | 0.18 | 6.32 | 1.1 | 1.1 | 4 | 2.23 % |
| 31 | nmos | 18.5 | 4 | 0.89 | 0.775 | 1.3 | 2.5 | 3.02 % |
| 32 | pmos | 19 | 0.13 | 2.45 | 0.55 | 1.5 | 1.25 | 2.38 % |

## Misses

| Corner | Point | Figure | Error |
|---|---:|---|---:|
| ff_cold | 4 | gm | 13.20 % |
| ff_cold | 4 | gds | 13.57 % |

## Gate capacitance from an AC run

The same deck drives every gate with 1 V of AC at 1 MHz, and the gate current gives the whole gate capacitance. The ratio of the .op Cgg to it lies between 0.886 and 1.001 over every point and corner. The .op figure leaves out the gate-to-body overlap, which the AC run includes.
