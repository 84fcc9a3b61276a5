# CI time

Each figure is wall time of `bash .ci/run` on a fresh clone, with an empty HOME, pinned to two
cores (`taskset -c 0,1`). The budget is 60 minutes on a 2-core machine.

| Date | Commit | Set-up (cargo fetch and release build) | make test | Of which signoff drc | Whole run |
|---|---|---|---|---|---|
| 2026-12-21 | tgate and tswitch through sign-off | 54 s | 13 s | 9 s | 67 s |
| 2026-12-21 | mimarray, rbias, guard-ring check and its fault | 65 s | 40 s | 10 s | 105 s |
| 2026-12-21 | gm/ID tables and the .op agreement check | 62 s | 149 s | 14 s | 211 s |
| 2026-12-21 | ota1 and ota2 sized and drawn, ota_gain bench, two faults | 61 s | 186 s | 13 s | 247 s |
| 2026-12-21 | issue 9: PCell geometry, lookup in sqrt(p + VSB), spec digest, run limits, reports held by rebuilt | 47 s | 212 s | 11 s | 259 s |
| 2026-12-22 | issue 10: capacitors, switches, noise budget, behavioural loop, ota1 resized, 14 cells | 76 s | 527 s | 13 s | 603 s |
| 2026-12-22 | issue 11: bias, vcm, cmp, clkgen and edrv drawn and characterised, 21 cells | 81 s | 985 s | 19 s | 1066 s |

The set-up includes downloading the crates into build/cargo. `make test` holds the cargo tests,
the virtual environment and pytest, `skold build`, the guard-ring check and `signoff run
signoff/cdc.toml` (lock, rebuilt, lef, drc, lvs, pex, the specification table, whose benches are
not built yet, and the planted faults). The second row's signoff run took 11 s for its one fault.
`make peer` joined `make test` after that run and adds about 4 s.

The gm/ID sweeps of the third row (`skold tables --jobs 2` under `taskset -c 0,1`) took 90 s of
wall time and 156 s of processor time for 20 decks, and wrote 413 MB of tables.

In the fourth row signoff's faults took 38 s for two faults, each a copy of the project with its
build, and the ota_gain bench ran at three corners on the extracted ota1.

In the fifth row the table build still runs 20 decks of four body biases each.
Run alone as `taskset -c 0,1 target/release/skold tables --spec specs/cdc.toml --jobs 2` on the
same clone, it took 75.5 s of wall time and 135.9 s of processor time, peaked at 889 MB and wrote
432 MB. pytest grew to 139 cases (39.8 s), most of it the peer comparison's runs under KLayout,
and signoff's two faults took 32 s.

In the sixth row (commit 88abc1e) the table build runs 22 decks, the two new ones being the
leakage sweep over VGS, VDS and VSB at ff and 85 °C and the on-conductance sweep at ss_hot. The
virtual environment now also builds pydsm against Debian's libopenblas-dev (about 50 s on two
cores when measured alone). pytest grew to 400 cases (69 s), the cargo tests to about 90 s, of
which 54 s are the OTA tests that size both OTAs with their range sweeps. signoff's specification
table ran six benches at three corners in 24 s and its four faults took 141 s. Earlier runs of
the same issue took 70 s and 495 s at commit 879f324, with one fault fewer, and 91 s and 616 s at
commit b2d78d0.

In the seventh row (commit 34aa96d) pytest ran 486 cases in 80 s. signoff's specification table
ran 18 benches at three corners, with three rows of 50 Monte Carlo samples each (bias_out,
int1_loops_bias and cmp_offset), in 234 s, and its four faults took 185 s. drc, lvs and pex of the
21 cells took 19, 17 and 17 s. Earlier runs of the same issue took 71 s and 1110 s at commit
6e03c74, and 80 s and 1018 s at commit 98372ef.
