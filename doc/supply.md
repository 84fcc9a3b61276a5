# Supply current

The cells of `cdc` draw 18.9 µA together at tt and 3.3 V, against the 25 µA of the
`supply_current` row and the 20 µA that the architecture aims for. The figure is the sum of
each cell's own VDD pin in its signoff bench on the extracted cell. `cdc` itself is not
assembled yet, so the row waits for its `supply` bench, and this table is the projection that
you can check it against.

| Cell | VDD current at tt | What flows through the pin | Bench and figure |
|---|---|---|---|
| `ota1` | 9.73 µA | the I_L sources, the mirrors and the output branch, and the 2.26 µA that bias sinks out of its IBP diode | `ota_gain_bias.ota1_idd_ua` |
| `ota2` | 2.13 µA | the same for ota2, with the 0.29 µA of its IBP diode | `ota_gain_bias.ota2_idd_ua` |
| `bias` | 4.37 µA | the cell's own 1.25 µA, and the currents it sources into ota1's and ota2's IBN diodes (2.01 and 0.61 µA) and into the two vcm diodes (0.50 µA) | `bias_out.idd_ua`, `bias_out.idd_core_ua` |
| `vcm` | none | the cell has no VDD pin, and IVR and IVX (0.25 µA each) are counted in bias | `vcm_dc.idd_ua` gives the 0.50 µA of its two diodes |
| `clkgen` | 1.69 µA | every phase into its switches' gates and wiring, at fs | `clkgen.idd_ua` |
| `edrv` | 0.90 µA | one 2 pF electrode charged each cycle (about 0.85 µA), and its logic | `edrv.idd_ua` |
| `cmp` | 0.094 µA | one decision a cycle into 20 fF on Y and YN | `cmp_decide.idd_ua` |
| Total | 18.9 µA | | |

The switches, the capacitor arrays and the tgate cells have no supply current of their own. Their
gate charge is in clkgen's figure, because its bench loads every phase with the gates of its
switches.

The electrode load in the edrv bench is the largest of the sensor (C0·(1 + FS) = 1.5 pF) plus
0.5 pF of line, so the edrv figure is on the high side. The sensor of the `supply` row at
x = 0.2 takes about 0.85 µA from VDD in all (ΣC·VDD·fs).

Three cells draw more than the architecture's share for them. ota1 takes 11.7 µA with its IBN
current, against 8 to 11 µA, since α moved from 0.8 to 0.75 (design review, row 11). clkgen takes
1.69 µA against 1 µA for clock, logic and drivers (row B22), and the comparator 0.094 µA at tt but
0.115 µA at ff_cold against 0.1 µA (row B30). The two last ones stand in signoff/pending as goal
misses.

The ota1 and ota2 figures were held against a hand sum of their branches from the sizing
(α·I_1 twice, the four mirror branches at (1 − α)·I_1 and the IBP diode): 9.75 µA and 2.10 µA,
against 9.73 and 2.13 µA in the bench.

All figures come from `signoff sim signoff/cdc.toml BENCH --corner tt` at commit 170450c, which
gave the same values as the whole `signoff run` of `make test` at commit 39ebe73 for the benches
that both ran.
