# gm/ID tables and their agreement with ngspice

This page is written by `make check-op` (`skold check-op`), which reads the tables that `make` builds in build/tables and the bias points of tests/cases/op_points.toml. Edit those, not this page.

skold sweeps sg13_hv_nmos and sg13_hv_pmos once at each locked corner and sizes from the sweeps. For each bias point below it finds the width and VGS that give the point's gm/ID and current, predicts gm, gds and Cgg from the table, and runs an ngspice .op of that device at that bias. Cgg is the model's cgg plus its source and drain overlap capacitances. A figure passes when the prediction is within 10 % of ngspice.

## Tables

| File | Rows | Size |
|---|---:|---:|
| build/tables/ff_cold/sg13_hv_nmos.csv | 464724 | 72.1 MB |
| build/tables/ff_cold/sg13_hv_pmos.csv | 464724 | 72.0 MB |
| build/tables/leakage/sg13_hv_nmos.csv | 324 | 0.0 MB |
| build/tables/leakage/sg13_hv_pmos.csv | 324 | 0.0 MB |
| build/tables/ss_hot/sg13_hv_nmos.csv | 464724 | 71.9 MB |
| build/tables/ss_hot/sg13_hv_pmos.csv | 464724 | 72.0 MB |
| build/tables/tt/sg13_hv_nmos.csv | 464724 | 72.0 MB |
| build/tables/tt/sg13_hv_pmos.csv | 464724 | 72.0 MB |

## Worst error at each corner

| Corner | Figure | Worst error | Point | Predicted | ngspice |
|---|---|---:|---:|---:|---:|
| tt | gm | 11.64 % | 14 | 1.8009e-5 | 1.6131e-5 |
| tt | gds | 17.31 % | 14 | 3.0682e-9 | 2.6155e-9 |
| tt | cgg | 3.13 % | 2 | 3.1580e-13 | 3.0623e-13 |
| ss_hot | gm | 15.89 % | 14 | 1.8010e-5 | 1.5540e-5 |
| ss_hot | gds | 21.34 % | 14 | 3.0577e-9 | 2.5200e-9 |
| ss_hot | cgg | 5.11 % | 2 | 8.1344e-13 | 7.7389e-13 |
| ff_cold | gm | 9.35 % | 12 | 3.5028e-4 | 3.2033e-4 |
| ff_cold | gds | 14.91 % | 14 | 3.0965e-9 | 2.6946e-9 |
| ff_cold | cgg | 1.99 % | 14 | 3.3388e-13 | 3.2736e-13 |

## Bias points

| Point | Device | gm/ID (1/V) | ID (uA) | L (um) | VDS (V) | VSB (V) | Finger (um) | Worst error |
|---:|---|---:|---:|---:|---:|---:|---:|---:|
| 1 | nmos | 20 | 1.25 | 1 | 1.7 | 0 | 1 | 5.94 % |
| 2 | nmos | 22 | 1 | 4 | 1.3 | 0.3 | 2 | 17.13 % |
| 3 | nmos | 15 | 12.5 | 0.45 | 1.65 | 0 | 1 | 0.53 % |
| 4 | nmos | 12 | 4 | 0.7 | 2.1 | 0.9 | 5 | 9.48 % |
| 5 | nmos | 12 | 10 | 2.5 | 0.9 | 0 | 1.5 | 5.39 % |
| 6 | nmos | 10 | 2 | 8 | 1.7 | 1.2 | 1 | 1.09 % |
| 7 | nmos | 8 | 20 | 1.2 | 2.5 | 0 | 5 | 6.86 % |
| 8 | nmos | 6 | 50 | 0.45 | 3.3 | 0 | 2 | 3.96 % |
| 9 | nmos | 5 | 30 | 3.5 | 1.7 | 1.5 | 5 | 2.88 % |
| 10 | nmos | 18 | 2 | 1.8 | 0.5 | 0.6 | 3 | 5.40 % |
| 11 | nmos | 14 | 8 | 6 | 2.9 | 0 | 1 | 1.15 % |
| 12 | nmos | 9 | 37.5 | 0.9 | 1.1 | 0.4 | 4 | 13.44 % |
| 13 | pmos | 17 | 1.25 | 1 | 1.7 | 0 | 1 | 2.66 % |
| 14 | pmos | 18 | 1 | 4 | 1.3 | 0.3 | 2 | 21.34 % |
| 15 | pmos | 15 | 18.75 | 0.4 | 1.65 | 0 | 1 | 0.54 % |
| 16 | pmos | 12 | 4 | 0.7 | 2.1 | 0.9 | 5 | 7.14 % |
| 17 | pmos | 12 | 5 | 2.5 | 0.9 | 0 | 1.5 | 3.16 % |
| 18 | pmos | 10 | 1 | 8 | 1.7 | 1.2 | 1 | 0.20 % |
| 19 | pmos | 8 | 10 | 1.2 | 2.5 | 0 | 5 | 4.64 % |
| 20 | pmos | 6 | 20 | 0.4 | 3.3 | 0 | 2 | 1.98 % |
| 21 | pmos | 5 | 10 | 3.5 | 1.7 | 1.5 | 5 | 2.67 % |
| 22 | pmos | 18 | 1 | 1.8 | 0.5 | 0.6 | 3 | 4.37 % |
| 23 | pmos | 14 | 4 | 6 | 2.9 | 0 | 1 | 1.49 % |
| 24 | pmos | 9 | 8 | 0.9 | 1.1 | 0.4 | 4 | 7.85 % |

## Misses

| Corner | Point | Figure | Error |
|---|---:|---|---:|
| tt | 2 | gds | 12.75 % |
| tt | 14 | gm | 11.64 % |
| tt | 14 | gds | 17.31 % |
| ss_hot | 2 | gm | 13.95 % |
| ss_hot | 2 | gds | 17.13 % |
| ss_hot | 14 | gm | 15.89 % |
| ss_hot | 14 | gds | 21.34 % |
| ff_cold | 12 | gds | 13.44 % |
| ff_cold | 14 | gds | 14.91 % |

## Gate capacitance from an AC run

The same deck drives every gate with 1 V of AC at 1 MHz, and the gate current gives the whole gate capacitance. The ratio of the .op Cgg to it lies between 0.886 and 1.001 over every point and corner. The .op figure leaves out the gate-to-body overlap, which the AC run includes.
