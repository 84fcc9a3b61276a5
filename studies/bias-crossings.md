# bias at the crossings

The signoff corners pair heat with the high (wcs) resistor and cold with the low (bcs) one, and
the beta multiplier's current rises with temperature and falls with the resistor, so the two
partly cancel there. This study runs the bias cell's shortest benches at the crossings, where
they do not, and ota1's loop bench on the bias cell with them.

## Set-up

You can repeat every number below with

    make views
    signoff extract signoff/cdc.toml bias ota1 ota2
    python3 studies/bias_crossings.py

from the top of the repository. The script takes the extracted bias, ota1 and ota2 from
build/extracted/, writes a header for each condition with the kit's HV MOS and resistor
corner libraries, and runs `benches/bias_out.sp`, `benches/bias_start.sp` and
`benches/int1_loops.py --bias` under it, one ngspice thread a run and two runs at a time, in
build/runs/bias_crossings/. It takes about 40 s. The table it prints is copied below, from a run at
commit eb71f34 with the sizing of α = 0.75.

| Condition | Process | Temperature | VDD | rppd |
|---|---|---:|---:|---|
| ss_m40_3v6 | ss | −40 °C | 3.6 V | wcs |
| ff_85_3v0 | ff | 85 °C | 3.0 V | bcs |
| ss_m40_3v0 | ss | −40 °C | 3.0 V | wcs |
| ff_85_3v6 | ff | 85 °C | 3.6 V | bcs |
| ss_hot_bcs | ss | 85 °C | 3.0 V | bcs |
| ff_cold_wcs | ff | −40 °C | 3.6 V | wcs |

## Results

Supply current in µA, the outputs' errors and the ratios in %, the start-up switches' current
in pA, the start time from a 10 µs ramp in µs, ota1's margins in degrees and its noise share in %:

| Condition | idd_ua | idd_core_ua | ibn1_err_pct | ibp1_err_pct | ivr_err_pct | ratio_pct | diode_pct | startup_pa | start_us | pm_a_deg | pm_b_deg | ota1_share_pct |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 4.372 | 1.254 | 0.5131 | 0.5405 | 0.4076 | 100 | 98.2 | 0.003436 | 11.03 | 91.53 | 67.48 | 27.5 |
| ss_hot | 4.417 | 1.268 | 1.55 | 1.579 | 1.434 | 100 | 98.09 | 0.01421 | 11.07 | 88.28 | 68.03 | 38.98 |
| ff_cold | 4.337 | 1.244 | −0.3369 | −0.2997 | −0.4444 | 100 | 98.45 | 0.002283 | 10.97 | 87.33 | 66.92 | 18.27 |
| ss_m40_3v6 | 3.352 | 0.9613 | −22.97 | −22.94 | −23.04 | 100 | 94.89 | 0.00225 | 11.28 | 87.25 | 67.37 | 18.43 |
| ff_85_3v0 | 5.659 | 1.624 | 30.12 | 30.16 | 29.96 | 100 | 100.5 | 0.01168 | 10.78 | 89.22 | 67.47 | 38.72 |
| ss_m40_3v0 | 3.283 | 0.9417 | −24.56 | −24.55 | −24.65 | 100 | 94.86 | 0.001499 | 11.78 | 92.01 | 67.62 | 25.77 |
| ff_85_3v6 | 5.773 | 1.656 | 32.73 | 32.8 | 32.59 | 100 | 100.4 | 0.01722 | 10.82 | 91.29 | 67.14 | 27.63 |
| ss_hot_bcs | 5.81 | 1.667 | 33.58 | 33.62 | 33.43 | 100 | 97.44 | 0.01385 | 10.77 | 84.17 | 67.39 | 38.79 |
| ff_cold_wcs | 3.28 | 0.9405 | −24.62 | −24.59 | −24.7 | 100 | 99.14 | 0.00232 | 11.22 | 86.04 | 67.48 | 18.31 |

The reference follows T/R. Every output moves with it by −25 % (−40 °C, wcs) to +34 % (85 °C,
bcs), which misses the ±10 % goals of the `bias_*` rows at every crossing, and the cell's own
current reaches 1.67 µA against the 1.5 µA goal at ss_hot_bcs. IBP1 over IBN1 stays within
0.1 % of its ratio and ota1's diode current within 95 to 101 % of its design, so α holds. The
cell starts within 1.8 µs of the ramp's end everywhere. ota1 on these currents keeps at least
84° in phase A and 66.9° in phase B, and its noise share stays at most 38.8 %.

Not run here: the slow ramp, ota1's gain and settling in time, and mismatch at the crossings.
