# vcm at the crossings

The vcm cell's two benches were run once at the six crossings of the locked corners and at
ss_hot, on the extracted cells, with

    python3 studies/vcm_crossings.py --jobs 2

The script lets signoff assemble `vcm_dc` and `vcm_kick` at tt (`signoff sim signoff/cdc.toml
BENCH --corner tt`) and reruns the decks with the corner lines of each crossing
(studies/crossings.py). `vcm_dc` feeds the diodes from the drawn `bias` cell, and the kick bench
is rerun with its ideal IVR and IVX set to the currents that `vcm_dc` found at the same crossing.
The post-processed figures come from benches/vcm_post.py. Last, the tswitch's reset
(studies/tswitch_reset.sp, through the issue 10 study's runner) is run at ss and 3.0 V with the
VCMR just found. The whole run takes about 3.5 minutes on two cores. The runs are under
build/crossings/ and the summary in build/crossings/vcm_summary.json.

A crossing holds when VCMR, and its lowest and highest value at the ends of phase A under the
kick pattern at x = ±0.5, lie between 1.2 V and the tswitch's half-phase reset limit at the
crossing's temperature (1.68 V at −40 °C, 1.49 V at 85 °C), and VCMR's peak under the kicks lies
below the whole-phase limit (1.796 V and 1.721 V). The tswitch study ran at 3.0 V only, so at
3.6 V the window ends at the switches' highest level of 1.75 V and the peak is not judged.

| Crossing | IVR | VCMR | Ends of phase A | Peak | Verdict |
|---|---|---|---|---|---|
| ss, −40 °C, 3.6 V | 0.1925 µA | 1.2758 V | 1.2624 to 1.2807 V | 1.6161 V | held |
| ff, 85 °C, 3.0 V | 0.3250 µA | 1.3808 V | 1.3706 to 1.3875 V | 1.6853 V | held |
| ss, −40 °C, 3.0 V | 0.1885 µA | 1.2702 V | 1.2600 to 1.2745 V | 1.5519 V | held |
| ff, 85 °C, 3.6 V | 0.3315 µA | 1.3895 V | 1.3769 to 1.3978 V | 1.7592 V | held |
| ss, 85 °C, 3.0 V, passives bcs | 0.3336 µA | 1.5360 V | 1.5280 to 1.5427 V | 1.8306 V | missed: 46 mV over 1.49 V, peak 110 mV over 1.721 V |
| ff, −40 °C, 3.6 V, passives wcs | 0.1883 µA | 1.1466 V | 1.1326 to 1.1522 V | 1.4879 V | missed: 67 mV under 1.2 V at the ends of phase A |
| ss_hot (locked, for reference) | 0.2536 µA | 1.4157 V | 1.4082 to 1.4206 V | 1.6938 V | held |

VCMX and its margin to ota1's input range in unity gain (`vcm_dc`, ota1 also fed by the bias
cell):

| Crossing | VCMX | ota1's input range | Margin |
|---|---|---|---|
| ss, −40 °C, 3.6 V | 1.4126 V | 1.030 to 3.050 V | 383 mV |
| ff, 85 °C, 3.0 V | 1.6025 V | 0.970 to 2.595 V | 633 mV |
| ss, −40 °C, 3.0 V | 1.4057 V | 1.035 to 2.700 V | 371 mV |
| ff, 85 °C, 3.6 V | 1.6134 V | 0.965 to 2.945 V | 648 mV |
| ss, 85 °C, 3.0 V, passives bcs | 1.7782 V | 1.090 to 2.590 V | 688 mV |
| ff, −40 °C, 3.6 V, passives wcs | 1.2736 V | 0.920 to 3.040 V | 354 mV |

The tswitch's reset from the 0.515 V kick on 8.74 pF, at the worse sign, settles to 1 µV in
0.683 µs at ss, −40 °C, 3.0 V with VCMR 1.2702 V, in 1.508 µs at ss_hot with VCMR 1.4157 V, and in
1.930 µs at ss, 85 °C, 3.0 V with the passives at bcs and VCMR 1.5360 V. The first two lie within
half of phase A (1.75 µs), so the tswitch resets DMID at the crossing ss, −40 °C, 3.0 V with the
drawn VCMR. The third misses half of the phase and resets within the whole of it.

The two misses come from the bias current, not from the diode's own spread. The beta
multiplier's current follows its rppd resistor, so IVR runs from 0.188 µA (resistor at wcs) to
0.334 µA (at bcs), −25 % to +33 % of 0.25 µA, and a diode in strong inversion follows it with
about half its overdrive times the change in ln I. With the passives swapped against the
transistors, the resistor corner and the diode's own corner push VCMR the same way. The spread of
0.389 V between the two swapped crossings is larger than the 0.29 V between 1.2 V and 1.49 V, so
no count of fingers places both inside.
