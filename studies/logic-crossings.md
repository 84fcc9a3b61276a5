# clkgen and edrv at the crossings

Each cell's bench (benches/clkgen.sp and benches/edrv.sp) was run on its extracted netlist
(`signoff extract signoff/cdc.toml CELL`) with the kit's MOS corner library at the
signoff corners and the four crossings, by `python3 studies/logic_crossings.py`. Neither
cell holds an rppd or a MIM device, so the passives swapped against the transistors leave
every figure as it is and were not run.

## clkgen

| condition | nonoverlap_ns | order | delay_ns | phase_ns | ad_fall_ns | rst_hold | idd_ua | misses |
|---|---|---|---|---|---|---|---|---|
| tt | 75.58 | 1 | 88.8 | 3691 | 1.317 | 1 | 1.928 | idd_ua 1.92842 > 1 |
| ss_hot | 109.3 | 1 | 121.9 | 3594 | 1.842 | 1 | 1.656 | idd_ua 1.65607 > 1 |
| ff_cold | 49.07 | 1 | 63.96 | 3767 | 0.959 | 1 | 2.225 | idd_ua 2.22499 > 1 |
| ss_m40_3v6 | 57.86 | 1 | 69.25 | 3741 | 1.146 | 1 | 2.014 | idd_ua 2.01443 > 1 |
| ff_85_3v0 | 94.25 | 1 | 111.4 | 3639 | 1.578 | 1 | 1.85 | idd_ua 1.85011 > 1 |
| ss_m40_3v0 | 71.57 | 1 | 84.85 | 3702 | 1.279 | 1 | 1.565 | idd_ua 1.56529 > 1 |
| ff_85_3v6 | 77.63 | 1 | 92.74 | 3687 | 1.409 | 1 | 2.367 | idd_ua 2.36685 > 1 |

Least margin: nonoverlap_ns at ff_cold, order at ff_85_3v0, delay_ns at ff_cold, phase_ns at ss_hot, ad_fall_ns at ss_hot, rst_hold at ff_85_3v0, idd_ua at ff_85_3v6.

## edrv

| condition | settle_ns | skew_ns | logic | idd_ua | misses |
|---|---|---|---|---|---|
| tt | 199.8 | 0.64 | 1 | 0.9012 | none |
| ss_hot | 309.8 | 3.009 | 1 | 0.8169 | none |
| ff_cold | 129.4 | 0.66 | 1 | 0.9886 | none |
| ss_m40_3v6 | 231.8 | 1.134 | 1 | 0.9834 | none |
| ff_85_3v0 | 197.9 | 0.761 | 1 | 0.8197 | none |
| ss_m40_3v0 | 244.8 | 2.023 | 1 | 0.8169 | none |
| ff_85_3v6 | 171.9 | 0.506 | 1 | 0.9875 | none |

Least margin: settle_ns at ss_hot, skew_ns at ss_hot, logic at ff_85_3v0, idd_ua at ff_cold.
