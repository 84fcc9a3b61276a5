# tswitch charge injection and reset

When A_d falls, the tswitch opens and DMID floats through phase B, so whatever charge the
turn-off leaves on DMID is integrated every cycle as offset. A charge q on the floating DMID is
worth 2q/(VDD·ΣC) in x, and the charge-injection share of the offset budget is 0.04 %FS, which
is 0.66 fC at 3.3 V. In phase A the same switch must bring DMID back to VCMR within 1 µV. This
study sizes MN1, MN2 and the dummy MND against both, on the schematic and on the extracted cell,
and gives the VCMR limit that `vcm` must meet.

## Set-up

You can repeat every number below from the top of the repository with

    signoff sim signoff/cdc.toml tswitch_inj
    python3 studies/issue10_tswitch.py

The first command extracts today's tswitch and leaves its netlist in build/signoff/. The second
runs ngspice-45 with the kit's HV models, one thread a run and two runs at a time, and takes
about 5 minutes for some 860 runs. Each run has its own folder under build/runs/issue10/, and
the printed tables are kept in build/runs/issue10/summary.txt. The study reads C_cds from
build/sizing.json (4.5 pF, provisional) and C0, C_p,mid and the full scale from the
`[modulator]` section of specs/cdc.toml, so DMID carries 8.5 pF in phase A.

| File | Content |
|---|---|
| benches/tswitch_inj.sp | the signoff bench: turn-off of the tswitch into a floating DMID |
| issue10_tswitch.py | the study, with its tests in studies/tests/ |
| tswitch_vt.sp | thresholds of MN1 and MND with their channels at VCMR, for the hand calculation |
| tswitch_reset.sp | DMID released from VCMR plus a step with A high, as in the second review; the capacitance on DMID is now a parameter |
| tswitch_recommended_extracted.spice | the recommended widths drawn by today's placer and extracted by Magic |

The conditions are the three locked corners and the four crossings of the plan. Every figure is
taken at VCMR = 1.2, 1.5 and 1.75 V, the range of the two-diode stand-ins of the second review.

| Condition | Models | Temperature | VDD |
|---|---|---|---|
| tt | tt | 27 °C | 3.3 V |
| ss_hot | ss | 85 °C | 3.0 V |
| ff_cold | ff | −40 °C | 3.6 V |
| ss_m40_3v6 | ss | −40 °C | 3.6 V |
| ff_85_3v0 | ff | 85 °C | 3.0 V |
| ss_m40_3v0 | ss | −40 °C | 3.0 V |
| ff_85_3v6 | ff | 85 °C | 3.6 V |

## The bench

The bench holds the sensor at rest (two 1 pF capacitors to DP at VSS and DN at VDD), C_p,mid and
C_cds on DMID, and the summing node at VCMX through an ideal integrator. A falls and AB rises in
1 ns from rail to rail. Ground sits at VCMR, so that the simulator's tolerances act on a DMID
step of about 100 µV. The bench reads the charge through C_cds from the integrator's output 300 ns
after the edge, divides it by the share g = C_cds/(ΣC + C_p,mid + C_cds) and prints it as
`inj_fc`, with `inj_pct_fs` = 200·2q/(VDD·ΣC). It also prints `inj_pin_fc`, the charge that
leaves the cell's DMID pin, integrated from a 0 V source. The two agree within 0.001 fC in all
320 bench runs of this study, and the study fails a run where they differ by more than 1 % and
0.002 fC, so a C_cds or a DMID capacitance counted twice or left out would show. The pytest
of the bench replaces the cell by a known 1 fF capacitor from A or from AB and finds −0.200 and
+0.200 %FS within 0.5 % at 3.0 and 3.6 V.

signoff runs the bench on the extracted tswitch at the three corners and VCMR 1.2, 1.5 and 1.75 V,
as the stretch row `tswitch_inj` with the goal |inj_pct_fs| ≤ 0.04 %FS.

## Hand calculation

At tt, 3.3 V and VCMR 1.5 V, with Cox = 4.650 fF/µm² from TOXO, an overlap of 0.297 fF/µm from
LOV (both from the kit's sg13_hv_nmos card) and VT from tswitch_vt.sp (0.895 V for MN1, 0.902 V
for MND), today's cell (MN1 0.6 µm, MND 0.3 µm) gives these charges on DMID.

| Part | Hand | Bench |
|---|---|---|
| single switch DMID to VCMR, half the channel plus the overlap | −0.995 fC | −1.149 fC |
| MN1 in the tswitch, half the channel plus the overlap | −0.995 fC | −1.726 fC |
| MN1 in the tswitch, the whole channel plus the overlap | −1.563 fC | −1.726 fC |
| half-size dummy, its channel plus both overlaps | +1.152 fC | +1.110 fC |
| tswitch, half less the dummy | +0.157 fC | −0.616 fC |
| tswitch, whole less the dummy | −0.411 fC | −0.616 fC |

The single switch and the dummy agree with the hand calculation within 16 % and 4 %. MN1 in the
tswitch does not, and the textbook split gives the wrong sign for the whole cell. The T node is a
few femtofarads between MN1 and MN2, so the half of MN1's channel that goes to T drains back
through MN1 into DMID while MN1 still conducts. A tswitch therefore puts nearly the whole channel
of MN1 on DMID, and a half-size dummy cancels only about 64 % of it.

## Dummy ratio

MN1 alone (the dummy's gate held low) and the dummy's charge per µm give the ratio of dummy width
to MN1 width that cancels each condition. The null ratio lies between 0.58 and 0.77 over the
seven conditions and three VCMR levels. It is lowest at high VCMR and 85 °C, where MN1's
overdrive is smallest. The ratio with the least worst residual is 0.70, which leaves 0.21 fC at
MN1 = 0.6 µm.

## Widths for the reset

MN2 must take fingers of MN1's width, because the two share one stack. The reset was run with
the sized load, 8.5 pF and the electrode kick VDD·C0·(1 + 0.5)/8.5 pF = 0.529 V at 3.0 V, at
ss, 3.0 V, −40 °C with VCMR = 1.61 V and at 85 °C with VCMR = 1.43 V, the limits given to `vcm`
by the second review. The table gives the slower of the two step signs and the worst injection
at the three corners.

| MN1 | MN2 | MND | −40 °C, 1.61 V | 85 °C, 1.43 V | Worst injection |
|---|---|---|---|---|---|
| 0.43 µm | 1 × 0.43 µm | 0.30 µm | 3.00 µs | 3.22 µs | +0.0136 %FS |
| 0.43 µm | 3 × 0.43 µm | 0.30 µm | 2.01 µs | 2.15 µs | −0.0083 %FS |
| 0.5 µm | 3 × 0.5 µm | 0.35 µm | 1.70 µs | 1.86 µs | −0.0097 %FS |
| 0.6 µm | 1 × 0.6 µm | 0.42 µm | 2.07 µs | 2.31 µs | −0.0116 %FS |
| 0.6 µm | 2 × 0.6 µm | 0.42 µm | 1.56 µs | 1.74 µs | −0.0119 %FS |
| 0.7 µm | 2 × 0.7 µm | 0.49 µm | 1.31 µs | 1.48 µs | −0.0144 %FS |

The narrowest MN1, and then the fewest MN2 fingers, that settle within half of phase A at both
points are MN1 = 0.6 µm, MN2 = 2 × 0.6 µm and MND = 0.42 µm. MP3 stays at 0.3/0.4 µm. The
study prints all twelve combinations.

## Injection at every condition

Figures in %FS at VCMR = 1.2, 1.5 and 1.75 V.

| Condition | Today, schematic | Recommended, schematic | Today, extracted |
|---|---|---|---|
| tt | −0.045, −0.037, −0.026 | −0.012, −0.007, −0.000 | +0.017, +0.016, +0.020 |
| ss_hot | −0.039, −0.024, −0.011 | −0.009, +0.001, +0.010 | +0.022, +0.028, +0.031 |
| ff_cold | −0.028, −0.041, −0.038 | +0.001, −0.009, −0.007 | +0.032, +0.013, +0.010 |
| ss_m40_3v6 | −0.046, −0.042, −0.032 | −0.013, −0.011, −0.004 | +0.018, +0.015, +0.018 |
| ff_85_3v0 | −0.042, −0.032, −0.019 | −0.010, −0.003, +0.005 | +0.016, +0.018, +0.022 |
| ss_m40_3v0 | −0.040, −0.023, −0.009 | −0.009, +0.002, +0.011 | +0.021, +0.027, +0.031 |
| ff_85_3v6 | −0.028, −0.038, −0.036 | +0.001, −0.006, −0.006 | +0.032, +0.016, +0.013 |
| Outside ±0.04 | 5 of 21 | 0 of 21 | 0 of 21 |

Today's cell misses the share on the schematic at tt, ff_cold and two crossings, by up to
0.006 %FS. After extraction it meets it with +0.010 to +0.032 %FS, which is what signoff judges.
The recommended widths keep every condition within ±0.013 %FS on the schematic.

## Coupling from T into DMID

The extracted cell differs from the schematic mostly by a wiring capacitance between DMID and T:
0.67 fF in today's cell. After the turn-off MP3 lifts T from VCMR to VDD, so that capacitance
adds C·(VDD − VCMR), about +1.2 fC at tt, to the charge on DMID. Removed from the extracted
netlist, today's cell reaches −0.072 %FS (18 of 21 points outside).

Today's placer runs DMID's Metal2 rail along the stack, across T's Metal1 strips and beside T's
rail. A wider MN2 lengthens that run. The recommended widths drawn by today's placer
(tswitch_recommended_extracted.spice) carry 0.92 fF between DMID and T and give +0.054 to
+0.086 %FS, every point outside the share. Without that capacitance they give −0.018 to
−0.049 %FS (9 of 21 outside), because the extracted devices and the 0.15 fF from A to DMID move
the null ratio up. Scaling the dummy of that netlist alone put the null near MND = MN1 (0.6 µm
gives −0.012 to +0.007 %FS). That was a single edit of the netlist run once, and the study script
does not repeat it.

So today's cell meets the share only because the T coupling cancels what the half-size dummy
leaves, and the dummy can be sized only on the extracted cell, once the layout keeps DMID away
from T.

## Edges, skew and C_cds

Injection in %FS at VCMR = 1.5 V against the fall time of A, which is also the rise time of AB.

| Cell | Corner | 0.3 ns | 1 ns | 2 ns | 5 ns | 10 ns |
|---|---|---|---|---|---|---|
| today | tt | −0.036 | −0.037 | −0.036 | −0.031 | −0.022 |
| today | ss_hot | −0.021 | −0.024 | −0.025 | −0.026 | −0.026 |
| today | ff_cold | −0.048 | −0.041 | −0.028 | +0.016 | +0.096 |
| recommended | tt | −0.007 | −0.007 | −0.007 | −0.003 | +0.004 |
| recommended | ss_hot | +0.003 | +0.001 | +0.000 | −0.000 | −0.000 |
| recommended | ff_cold | −0.014 | −0.009 | +0.001 | +0.032 | +0.089 |

MP3 turns on as A passes VDD − |VT,p|, before MN1 and MN2 turn off at VCMR + VT,n. On a slow edge
at ff_cold it lifts T while MN1 still conducts and pushes charge into DMID. A must therefore fall
within 2 ns at the tswitch's gates at every corner. A skew of AB from −1 to +1 ns after A moves
the injection at tt by less than 0.001 %FS. C_cds from 2.25 to 6.75 pF moves it by less than
0.1 %, so the provisional C_cds of the deck matters little.

## Reset and the VCMR limit

The highest VCMR at ss and 3.0 V whose reset reaches 1 µV, for both step signs. The review's load
is the second review's case (5 pF, ±1.65 V). The sized load is 8.5 pF with the ±0.529 V kick.

| Cell | Load | Temperature | Within 3.5 µs | Within 1.75 µs |
|---|---|---|---|---|
| today | review | −40 °C | 1.744 V | 1.612 V |
| today | review | 85 °C | 1.665 V | 1.432 V |
| today | sized | −40 °C | 1.731 V | 1.553 V |
| today | sized | 85 °C | 1.608 V | 1.250 V |
| recommended | review | −40 °C | 1.784 V | 1.680 V |
| recommended | review | 85 °C | 1.730 V | 1.550 V |
| recommended | sized | −40 °C | 1.776 V | 1.643 V |
| recommended | sized | 85 °C | 1.693 V | 1.434 V |

Today's cell with the review's load repeats the second review's 1.744, 1.613, 1.665 and 1.433 V
within 1 mV. With C_cds in place, DMID carries 8.5 pF, and the smaller kick does not make up for
the longer time constant. Today's cell then leaves `vcm` only 1.55 V at −40 °C and 1.25 V at 85 °C with half of phase A as
margin. With the recommended widths, the highest VCMR that settles in 3.5 µs at ss, −40 °C,
3.0 V is 1.776 V, and `vcm` must keep VCMR ≤ 1.64 V at −40 °C and ≤ 1.43 V at 85 °C at 3.0 V, so
the limits of the second review stand.

## Sizing rule

| Device | Rule | Value |
|---|---|---|
| MN1 | the narrowest width whose reset, with MN2 as below, settles the sized load within half of phase A at ss, 3.0 V, −40 °C (VCMR 1.61 V) and 85 °C (VCMR 1.43 V) | 0.6 µm |
| MN2 | the fewest fingers of MN1's width that meet the same | 2 × 0.6 µm |
| MND | 0.70 of MN1's width on the 5 nm grid, at least 0.3 µm, until the extracted cell gives its own null | 0.42 µm |
| MP3 | unchanged, it only holds T | 0.3/0.4 µm |
| Layout | DMID's wiring kept away from T, with at most 0.1 fF between them (0.24 fC, or 0.013 %FS, at 3.6 V and VCMR 1.2 V) | today 0.67 fF |
| Clock | A falls within 2 ns at the tswitch | |

The recommended widths must not be drawn by today's placer: there they miss the share at every
condition. Until the layout is changed, today's cell is the only variant tried that meets the
goal after extraction.

## Rerun on the sized cell

The switch sizing of issue 10 then drew the tswitch at MN1 = MN2 = 0.9 µm with a half-size dummy
(0.45 µm), from its settling at ss_hot. The study was run again on main at commit f13c647, with
C_cds = 4.74 pF from the swing-histogram sizing (8.74 pF on DMID in phase A, a kick of 0.515 V).
Injection in %FS at VCMR 1.2, 1.5 and 1.75 V:

| Condition | Schematic | Extracted | Extracted, T to DMID removed |
|---|---|---|---|
| tt | −0.070, −0.056, −0.038 | −0.000, +0.005, +0.014 | −0.088, −0.071, −0.052 |
| ss_hot | −0.058, −0.035, −0.015 | +0.011, +0.022, +0.031 | −0.073, −0.048, −0.028 |
| ff_cold | −0.057, −0.065, −0.057 | +0.013, −0.003, −0.002 | −0.078, −0.083, −0.074 |
| ss, −40 °C, 3.6 V | −0.072, −0.062, −0.047 | +0.000, +0.002, +0.009 | −0.092, −0.079, −0.063 |
| ff, 85 °C, 3.0 V | −0.065, −0.047, −0.028 | +0.001, +0.009, +0.019 | −0.082, −0.061, −0.040 |
| ss, −40 °C, 3.0 V | −0.059, −0.034, −0.014 | +0.009, +0.022, +0.031 | −0.075, −0.048, −0.027 |
| ff, 85 °C, 3.6 V | −0.057, −0.061, −0.054 | +0.013, +0.001, +0.001 | −0.078, −0.080, −0.071 |

The extracted cell meets ±0.04 %FS at all 21 conditions, but only through the wiring from T to
DMID: without it 18 of 21 lie outside, and the schematic misses at 15 of 21. The dummy ratio that
nulls MN1 alone came out at 0.78 in this run (0.222 fC left at MN1 0.6 µm).

The reset of the sized cell with the sized load settles to 1 µV in 1.75 µs, half of phase A, up
to VCMR 1.680 V at −40 °C and 1.492 V at 85 °C (ss, 3.0 V), and in 3.5 µs up to 1.796 V and
1.721 V. The wider series devices leave `vcm` more room than the 0.6 µm cell above.

The tswitch dummy study has since drawn the tswitch with DMID's wiring clear of T and set the
dummy from the extracted cell, at 0.68 of MN1.

## What was not run

- A layout that keeps DMID away from T. Its dummy ratio is estimated only from the extracted
  netlist with the coupling removed.
- The real clock edges of `clkgen` and the delay between A_d and AB.
- S floating at the turn-off, as it is in int1 once s_fb has opened. The bench holds S at VCMX.
- Mismatch of the injection, which belongs to the mismatch share.
- The reset with the real `vcm` output and its bypass, and the electrode returning during the
  reset rather than before it.
