# tswitch turn-off charge with the drawn clkgen's AD

The bench tswitch_inj drives the tswitch's A and AB with ideal edges of 1 ns and no skew.
`python3 studies/clkgen_tswitch_inj.py` runs the extracted clkgen's bench (benches/clkgen.sp,
AD loaded with its sized 60 fF) at tt, ss_hot and ff_cold, saves AD and ADN around AD's fall
after the clock's fall, and replays them into tswitch_inj on the extracted tswitch, beside a run
with the ideal edges. Both use build/noise/network.spice of `skold noise` and the cells of
commit da99789.

| Corner | AD 90 % to 10 % | ADN after AD at mid-rail |
|---|---|---|
| tt | 1.45 ns | +0.57 ns |
| ss_hot | 2.01 ns | +0.64 ns |
| ff_cold | 1.04 ns | +0.35 ns |

The fall times here are read from the saved time points without interpolation, so they come out
up to 0.2 ns longer than the bench's `ad_fall_ns` (1.32, 1.84 and 0.96 ns).

| Corner | VCMR | Ideal edges | clkgen's edges |
|---|---|---|---|
| tt | 1.2 V | -0.0196 %FS | -0.0143 %FS |
| tt | 1.5 V | -0.0107 %FS | -0.0112 %FS |
| tt | 1.75 V | +0.0020 %FS | -0.0009 %FS |
| ss_hot | 1.2 V | -0.0115 %FS | -0.0127 %FS |
| ss_hot | 1.5 V | +0.0053 %FS | +0.0006 %FS |
| ss_hot | 1.75 V | +0.0192 %FS | +0.0132 %FS |
| ff_cold | 1.2 V | -0.0030 %FS | +0.0006 %FS |
| ff_cold | 1.5 V | -0.0158 %FS | -0.0127 %FS |
| ff_cold | 1.75 V | -0.0124 %FS | -0.0116 %FS |

With the drawn clkgen's edges the turn-off charge stays within ±0.0143 %FS at every corner and
VCMR, inside the injection share of ±0.04 %FS, and within 0.006 %FS of the ideal edges.
