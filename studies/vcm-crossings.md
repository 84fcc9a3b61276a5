# vcm at the crossings

The vcm cell's two benches were run once at the six crossings of the locked corners and at
ss_hot, on the extracted cells, with

    python3 studies/vcm_crossings.py --jobs 2

which lets signoff assemble `vcm_dc` and `vcm_kick` at tt (`signoff sim signoff/cdc.toml BENCH
--corner tt`), reruns the decks with the corner lines of each crossing (studies/crossings.py),
computes the post-processed figures with benches/vcm_post.py, and then runs the tswitch's reset
(studies/tswitch_reset.sp, through the issue 10 study's runner) at ss, 3.0 V, with the VCMR just
found at −40 °C and 85 °C. It took 2 min 19 s on two cores. The runs are under build/crossings/
and the summary in build/crossings/vcm_summary.json.

A crossing holds when VCMR, and its lowest and highest value at the ends of phase A under the
kick pattern at x = ±0.5, lie between 1.2 V and the tswitch's half-phase reset limit at the
crossing's temperature (1.68 V at −40 °C, 1.49 V at 85 °C), and VCMR's peak under the kicks lies
below the whole-phase limit (1.796 V and 1.721 V).

| Crossing | VCMR | Ends of phase A | Peak | VCMX | VCMX's margin | Verdict |
|---|---|---|---|---|---|---|
| ss, −40 °C, 3.6 V | 1.3505 V | 1.3361 to 1.3566 V | 1.6910 V | 1.5042 V | 449 mV | held |
| ff, 85 °C, 3.0 V | 1.2745 V | 1.2650 to 1.2804 V | 1.5802 V | 1.4698 V | 570 mV | held |
| ss, −40 °C, 3.0 V | 1.3505 V | 1.3395 to 1.3558 V | 1.6314 V | 1.5042 V | 444 mV | held |
| ff, 85 °C, 3.6 V | 1.2745 V | 1.2630 to 1.2818 V | 1.6443 V | 1.4698 V | 580 mV | held |
| ss, 85 °C, 3.0 V, passives bcs | 1.4098 V | 1.4011 to 1.4153 V | 1.7110 V | 1.6195 V | 610 mV | held |
| ff, −40 °C, 3.6 V, passives wcs | 1.2221 V | 1.2068 to 1.2289 V | 1.5638 V | 1.3657 V | 421 mV | held |
| ss_hot (locked, for reference) | 1.4098 V | 1.4023 to 1.4146 V | 1.6880 V | 1.6195 V | 610 mV | held |

The tswitch's reset from the 0.515 V kick on 8.74 pF, at the worse sign, settles to 1 µV in
0.763 µs at ss, −40 °C, 3.0 V with VCMR 1.3505 V, and in 1.493 µs at ss, 85 °C, 3.0 V with VCMR
1.4098 V. Both lie within half of phase A (1.75 µs), so the tswitch resets DMID at the crossing
ss, −40 °C, 3.0 V with the drawn VCMR.

The diodes' levels do not depend on the supply, since the benches feed them from ideal current
sources. The closest figures are the kick's peak at ss, 85 °C with the capacitors at bcs
(10 mV below 1.721 V, because the smaller capacitors raise the jump) and the lowest end of phase
A at ff, −40 °C with the capacitors at wcs (6.8 mV above 1.2 V).
