# clkgen and edrv at the crossings

Each cell's bench (benches/clkgen.sp and benches/edrv.sp) was run on its extracted netlist
(`signoff extract signoff/cdc.toml CELL`) with the kit's MOS corner library at the
signoff corners and the four crossings, by `python3 studies/logic_crossings.py`. Neither
cell holds an rppd or a MIM device, so the passives swapped against the transistors leave
every figure as it is and were not run.

## clkgen

| condition | nonoverlap_ns | order | delay_ns | phase_ns | ad_fall_ns | rst_hold | idd_ua | misses |
|---|---|---|---|---|---|---|---|---|
| tt | 76.86 | 1 | 91.5 | 3685 | 1.102 | 1 | 2.232 | idd_ua 2.23154 > 1 |
| ss_hot | 111.3 | 1 | 124.8 | 3585 | 1.542 | 1 | 1.887 | idd_ua 1.88685 > 1 |
| ff_cold | 49.9 | 1 | 66.34 | 3763 | 0.801 | 1 | 2.607 | idd_ua 2.60687 > 1 |
| ss_m40_3v6 | 59.2 | 1 | 71.55 | 3736 | 0.996 | 1 | 2.292 | idd_ua 2.29181 > 1 |
| ff_85_3v0 | 95.55 | 1 | 114.8 | 3632 | 1.234 | 1 | 2.184 | idd_ua 2.18436 > 1 |
| ss_m40_3v0 | 73.05 | 1 | 87 | 3695 | 1.131 | 1 | 1.754 | idd_ua 1.75389 > 1 |
| ff_85_3v6 | 78.75 | 1 | 95.92 | 3681 | 1.137 | 1 | 2.832 | idd_ua 2.83181 > 1 |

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
