# Crossings

`make crossings` runs the shortest signoff bench of every block that exists on the extracted
cells at the six crossings that the locked corners allow. studies/crossings.py lets signoff
assemble each bench at tt, swaps the model, temperature and supply lines for those of each
crossing, and runs ngspice in a folder of its own under build/crossings/. The Monte Carlo
samples of a bench are left out. The table below comes from `make crossings` at commit 7a03c8d
on the cells of issue 11 (2 min 30 s with two jobs). Where a bench runs over a parameter
(tswitch_inj over VCMR), the worst value is shown.

| Figure | Bar | ss −40 °C 3.6 V | ff 85 °C 3.0 V | ss −40 °C 3.0 V | ff 85 °C 3.6 V | ss 85 °C 3.0 V bcs | ff −40 °C 3.6 V wcs |
|---|---|---:|---:|---:|---:|---:|---:|
| ota_gain.gain_db | ≥ 60 dB | 65.89 | 65.51 | 65.65 | 65.78 | 65.62 | 65.71 |
| tswitch_inj.inj_pct_fs | within ±0.04 %FS | -0.02172 | -0.01551 | 0.01947 | -0.01248 | 0.0192 | -0.01584 |
| bias_out.ibn1_err_pct | within ±10 % | -22.97 | 30.12 | -24.56 | 32.73 | 33.58 | -24.62 |
| bias_out.ratio_pct | 98 to 102 % | 100 | 100 | 100 | 100 | 100 | 100 |
| bias_out.diode_pct | 90 to 110 % | 94.89 | 100.5 | 94.86 | 100.4 | 97.44 | 99.14 |
| clkgen.nonoverlap_ns | ≥ 20 ns | 56.16 | 91.05 | 69.32 | 75.04 | 105.7 | 47.54 |
| clkgen.delay_ns | ≥ 30 ns | 68.22 | 109.8 | 83.51 | 91.41 | 119.9 | 62.49 |
| clkgen.phase_ns | ≥ 3500 ns | 3754 | 3659 | 3717 | 3703 | 3618 | 3777 |
| clkgen.ad_fall_ns | ≤ 2 ns | 0.868 | 1.127 | 0.957 | 0.995 | 1.331 | 0.714 |
| clkgen.order | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| clkgen.idd_ua | ≤ 1 µA | 1.783 | 1.608 | 1.396 | 2.047 | 1.457 | 1.949 |
| edrv.settle_ns | ≤ 1750 ns | 231.6 | 197.8 | 244.7 | 171.6 | 309.6 | 129.2 |
| edrv.skew_ns | ≤ 5 ns | 1.127 | 0.745 | 2.027 | 0.441 | 3.01 | 0.65 |
| edrv.logic | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| edrv.idd_ua | ≤ 1.2 µA | 0.983 | 0.819 | 0.8162 | 0.9864 | 0.8161 | 0.9878 |
| cmp_decide.decision_ns | ≤ 20 ns | 5.18 | 5.462 | 4.691 | 5.621 | 7.025 | 3.82 |
| cmp_decide.offset_mv | within ±136 mV | 33.91 | 39.33 | 38.45 | 36.11 | 38.16 | 34.2 |
| cmp_decide.states_right | 4 | 4 | 4 | 4 | 4 | 4 | 4 |
| cmp_decide.idd_ua | ≤ 0.1 µA | 0.1052 | 0.08633 | 0.07467 | 0.1154 | 0.07842 | 0.1153 |
| cmp_leak.leak_low_pa | ≤ 10 000 pA | 0.03169 | 134.4 | 0.02056 | 165.6 | 7.525 | 1.668 |
| cmp_leak.leak_high_pa | ≤ 10 000 pA | 0.04045 | 248.6 | 0.03042 | 308.2 | 13.31 | 3.324 |

Every figure with a bar holds at every crossing except three, which stand in signoff/pending.
The bias outputs follow temperature over resistance and move by −25 % to +34 %
(`skold:crossing:bias_reference`), while their ratio and ota1's diode current hold. clkgen's
supply current is over its goal everywhere (`cdc:goals:spec.clkgen_idd`). The comparator's
clocked current passes 0.1 µA at both 3.6 V crossings, as it does at ff_cold
(`cdc:goals:spec.cmp_idd`).

The vcm cell's benches need the bias cell's current of each crossing and a post script, so
studies/vcm_crossings.py runs them (the vcm crossing study, with the two VCMR misses of
signoff/pending). The bias and logic crossing studies repeat their cells' crossings with more
figures, and the bias study runs int1's loops on the bias cell there. int1, int2 and cdc are not
built, so their benches are not in this run.
