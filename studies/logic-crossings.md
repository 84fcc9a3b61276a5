# clkgen and edrv at the crossings

Each cell's bench (benches/clkgen.sp and benches/edrv.sp) was run on its extracted netlist
(`signoff extract signoff/cdc.toml CELL`) with the kit's MOS corner library at the
signoff corners and the four crossings, by `python3 studies/logic_crossings.py`. Neither
cell holds an rppd or a MIM device, so the passives swapped against the transistors leave
every figure as it is and were not run.

## clkgen

| condition | nonoverlap_ns | order | delay_ns | phase_ns | ad_fall_ns | rst_hold | idd_ua | misses |
|---|---|---|---|---|---|---|---|---|
| tt | 73.12 | 1 | 87.48 | 3707 | 0.984 | 1 | 1.688 | idd_ua 1.6876 > 1 |
| ss_hot | 105.7 | 1 | 119.9 | 3618 | 1.329 | 1 | 1.457 | idd_ua 1.45737 > 1 |
| ff_cold | 47.54 | 1 | 62.49 | 3777 | 0.713 | 1 | 1.946 | idd_ua 1.94615 > 1 |
| ss_m40_3v6 | 56.16 | 1 | 68.2 | 3754 | 0.873 | 1 | 1.788 | idd_ua 1.78781 > 1 |
| ff_85_3v0 | 91.05 | 1 | 109.8 | 3659 | 1.112 | 1 | 1.609 | idd_ua 1.60864 > 1 |
| ss_m40_3v0 | 69.32 | 1 | 83.51 | 3717 | 0.957 | 1 | 1.396 | idd_ua 1.39585 > 1 |
| ff_85_3v6 | 75.04 | 1 | 91.41 | 3703 | 1.008 | 1 | 2.048 | idd_ua 2.04765 > 1 |

Least margin: nonoverlap_ns at ff_cold, order at ff_85_3v0, delay_ns at ff_cold, phase_ns at ss_hot, ad_fall_ns at ss_hot, rst_hold at ff_85_3v0, idd_ua at ff_85_3v6.

## edrv

| condition | settle_ns | skew_ns | logic | idd_ua | misses |
|---|---|---|---|---|---|
| tt | 199.6 | 0.646 | 1 | 0.9005 | none |
| ss_hot | 309.6 | 3.01 | 1 | 0.8161 | none |
| ff_cold | 129.2 | 0.65 | 1 | 0.9878 | none |
| ss_m40_3v6 | 231.6 | 1.127 | 1 | 0.983 | none |
| ff_85_3v0 | 197.8 | 0.745 | 1 | 0.819 | none |
| ss_m40_3v0 | 244.7 | 2.027 | 1 | 0.8162 | none |
| ff_85_3v6 | 171.6 | 0.441 | 1 | 0.9864 | none |

Least margin: settle_ns at ss_hot, skew_ns at ss_hot, logic at ff_85_3v0, idd_ua at ff_cold.
