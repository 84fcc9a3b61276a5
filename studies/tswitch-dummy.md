# tswitch dummy ratio on the extracted cell

The tswitch leaves nearly the whole channel charge of MN1 on DMID when A_d falls, because the T
node hands its part back through MN1 while MN1 still conducts (tswitch study of issue 10, hand
calculation). The dummy MND is therefore sized as its own rule, a ratio of MN1's width given by
`dummy_ratio` in the tswitch's switch entry. This study finds that ratio on the extracted cell, so
that the charge on the floating DMID meets the injection share of ±0.04 %FS at every corner,
crossing and VCMR without help from the wiring between T and DMID.

## The layout

MP3 lifts T from VCMR to VDD at every turn-off, so any capacitance from T to DMID adds
C·(VDD − VCMR) to DMID's charge. The previous placement ran DMID's Metal2 track across T's Metal1
strip and beside T's own track, which gave 0.688 fF from T to DMID on the 0.9 µm cell (`signoff
extract` on the layout of commit ff917b4). That cell met the share only through this capacitance,
and reached −0.092 %FS without it (tswitch study of issue 10, rerun on the sized cell). The
tswitch now places the dummy left of the series
stack, with MN1's DMID end facing it. DMID's track then ends before T's strip, and T's track leaves
to the right towards its trunk, so the two nets never cross or run side by side.

| Extracted capacitance | Previous placement | Now, dummy at 0.68 |
|---|---|---|
| T to DMID | 0.688 fF | 0.086 fF |
| A to DMID | 0.109 fF | 0.033 fF |
| AB to DMID | 0.030 fF | 0.063 fF |

The closest pieces of DMID and T are now the via landings of their tracks, 555 nm apart in plan
view, against MN1's own drain and source strips 670 nm apart. The cargo test
`dmid_keeps_its_distance_from_t` holds every drawn DMID shape at least 500 nm from every T shape on
all metal layers, at the spec's ratio and at both limits. The other cells are drawn as before.

## Set-up

You can repeat every number below from the top of the repository, after `make size`, with

    python3 studies/tswitch_dummy.py

The script writes a copy of specs/cdc.toml for each ratio it tries, runs `skold size` and `skold
build` on it, and extracts that tswitch alone with `signoff extract`. It then runs the signoff bench
`tswitch_inj` in ngspice through the helpers of the issue-10 study, two runs at a time and one
thread a run, and takes about 3 minutes for some 370 runs. Each run has its own folder under
build/runs/tswitch-dummy/, and the printed tables are kept in build/runs/tswitch-dummy/summary.txt.
The capacitors come from build/sizing.json (C_cds 4.736 pF) and the spec, so DMID carries 8.736 pF
in phase A.

The conditions are the seven of the issue-10 study: tt, ss_hot and ff_cold, and the four crossings
ss_m40_3v6, ff_85_3v0, ss_m40_3v0 and ff_85_3v6. VCMR takes 1.2, 1.3, 1.4, 1.5, 1.6, 1.7 and
1.75 V, which include the three levels of signoff's row.

## Method

1. The cell is drawn and extracted with the dummy at both limits of the ratio, 0.5 and 1.0 of MN1
   (MND 0.45 and 0.9 µm), and the bench runs at all 49 points.
2. The injection is linear in the dummy's width, so each point is a line in the ratio through its
   two values. The ratio with the least worst |injection| over the 49 lines is found exactly at a
   crossing of two lines or of a line with the negative of another. A ratio whose optimum lies
   beyond either limit is refused.
3. The ratio, rounded to 0.01, goes into the spec. The cell is drawn and extracted at that ratio,
   and the bench runs at every point on the extracted cell, on the same netlist less its
   capacitance from T to DMID, and on the schematic.

The picker's pytest cases (studies/tests/test_tswitch_dummy.py) hold it to known answers with the
lines in every order, refuse nulls 0.001 beyond either limit and accept them 0.001 inside, and
refuse garbled values.

## Results

| Cell | Worst | Outside ±0.04 %FS |
|---|---|---|
| extracted, ratio 0.5 | −0.0566 %FS | 24 of 49 |
| extracted, ratio 1.0 | +0.0696 %FS | 43 of 49 |
| extracted, ratio 0.68 | −0.0217 %FS | 0 of 49 |
| extracted less T to DMID, ratio 0.68 | −0.0332 %FS | 0 of 49 |
| schematic, ratio 0.68 | −0.0270 %FS | 0 of 49 |

The null ratio of single points runs from 0.478 to 0.792, lowest at ss and high VCMR, where MN1's
overdrive is smallest. The least worst residual lies at 0.6843 (0.0203 %FS predicted), and 0.68
draws MND at 0.61 µm. The runs at 0.68 differ from the straight-line prediction by at most
0.0007 %FS. Removing the 0.086 fF from T to DMID moves the worst point by 0.012 %FS and keeps every
point within the share, so the cell no longer relies on that capacitance.

Injection in %FS of the extracted cell at ratio 0.68, by condition and VCMR.

| Condition | 1.2 V | 1.3 V | 1.4 V | 1.5 V | 1.6 V | 1.7 V | 1.75 V |
|---|---|---|---|---|---|---|---|
| tt | −0.0196 | −0.0179 | −0.0148 | −0.0107 | −0.0059 | −0.0007 | +0.0020 |
| ss_hot | −0.0115 | −0.0062 | −0.0005 | +0.0053 | +0.0111 | +0.0167 | +0.0192 |
| ff_cold | −0.0030 | −0.0098 | −0.0140 | −0.0158 | −0.0157 | −0.0139 | −0.0124 |
| ss_m40_3v6 | −0.0217 | −0.0215 | −0.0196 | −0.0166 | −0.0126 | −0.0081 | −0.0057 |
| ff_85_3v0 | −0.0155 | −0.0127 | −0.0086 | −0.0036 | +0.0020 | +0.0079 | +0.0108 |
| ss_m40_3v0 | −0.0128 | −0.0068 | −0.0008 | +0.0051 | +0.0110 | +0.0167 | +0.0195 |
| ff_85_3v6 | −0.0034 | −0.0082 | −0.0112 | −0.0125 | −0.0122 | −0.0107 | −0.0095 |

`signoff sim signoff/cdc.toml tswitch_inj --corner C` on the built cell gives the same figures at
its three levels: −0.0196 to +0.0020 %FS at tt, −0.0115 to +0.0192 %FS at ss_hot and −0.0158 to
−0.0030 %FS at ff_cold.

## Widths and the reset

The width rule of the switch sizing is kept: MN1 and MN2 are 0.9 µm, the narrowest that settle
DMID at ss_hot. The ratio only sets the least MN1 whose dummy keeps the kit's 0.3 µm, which is
0.45 µm at 0.68.

The reset of the drawn cell (schematic, MND 0.61 µm) was run as in the issue-10 study, at ss and
3.0 V with the sized load of 8.736 pF and the electrode kick VDD·C0·(1 + 0.5)/8.736 pF = 0.515 V of
either sign. The table gives the highest VCMR whose reset reaches 1 µV.

| Temperature | Within 3.5 µs | Within 1.75 µs |
|---|---|---|
| −40 °C | 1.796 V | 1.680 V |
| 85 °C | 1.721 V | 1.492 V |

With half of phase A as margin, `vcm` must keep VCMR at or below 1.68 V at −40 °C and 1.49 V at
85 °C, at 3.0 V. The limits of the second review (1.61 V and 1.43 V) lie inside both.

## What was not run

- The fall time of A and the delay of AB on the new cell. The issue-10 study found that A must
  fall within 2 ns at the tswitch.
- S floating at the turn-off, and mismatch of the injection.
- Another width of MN1. The wiring from A and AB to DMID (0.033 and 0.063 fF) does not scale with
  the devices, so the ratio holds only for the width it was found at. Run this study again after a
  change of the tswitch's width, of the placer or of C_cds.
