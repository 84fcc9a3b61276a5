# tswitch turn-off charge with the drawn clkgen's AD

The bench tswitch_inj drives the tswitch's A and AB with ideal edges of 1 ns and no skew.
`python3 studies/clkgen_tswitch_inj.py` runs the extracted clkgen's bench (benches/clkgen.sp,
AD loaded with its sized 60 fF) at tt, ss_hot and ff_cold, saves AD and ADN around AD's fall
after the clock's fall, and replays them into tswitch_inj on the extracted tswitch, beside a run
with the ideal edges. Both use build/noise/network.spice of `skold noise` and the cells of
commit 5fd004d. The runs with ideal edges give the figures of signoff's own `tswitch_inj` rows
of the same commit to the last digit printed.

| Corner | AD 90 % to 10 % | ADN after AD at mid-rail |
|---|---|---|
| tt | 1.04 ns | +0.33 ns |
| ss_hot | 1.51 ns | +0.63 ns |
| ff_cold | 0.87 ns | +0.29 ns |

The fall times here are read from the saved time points without interpolation, so they come out
up to 0.2 ns longer than the bench's `ad_fall_ns` (0.98, 1.33 and 0.71 ns).

| Corner | VCMR | Ideal edges | clkgen's edges |
|---|---|---|---|
| tt | 1.2 V | -0.0196 %FS | -0.0181 %FS |
| tt | 1.5 V | -0.0107 %FS | -0.0111 %FS |
| tt | 1.75 V | +0.0020 %FS | -0.0000 %FS |
| ss_hot | 1.2 V | -0.0115 %FS | -0.0127 %FS |
| ss_hot | 1.5 V | +0.0053 %FS | +0.0018 %FS |
| ss_hot | 1.75 V | +0.0192 %FS | +0.0139 %FS |
| ff_cold | 1.2 V | -0.0030 %FS | -0.0115 %FS |
| ff_cold | 1.5 V | -0.0158 %FS | -0.0168 %FS |
| ff_cold | 1.75 V | -0.0124 %FS | -0.0121 %FS |

With the drawn clkgen's edges the turn-off charge stays within ±0.0181 %FS at every corner and
VCMR, inside the injection share of ±0.04 %FS, and within 0.009 %FS of the ideal edges.
