# tswitch reset and leakage at the crossings

In phase A the tswitch ties DMID to VCMR, and it must bring DMID back from the returning
electrode's kick to within 1 µV of VCMR in 3.5 µs. VCMR comes from a MOS-diode stack, so it is
highest at ss and −40 °C, where the gate drive VDD − VCMR of the switch is also lowest at 3.0 V.
The largest off-state drops occur at ff, 85 °C and 3.6 V. Neither crossing is among the locked
corners. This study runs the provisional tswitch of netlists/tswitch.spice (MN1 and MN2 0.6/0.45 µm, MP3
0.3/0.4 µm, dummy 0.3/0.45 µm) against a stand-in VCMR at both.

## Set-up

You can repeat every number below with

    python3 studies/issue7_case2.py

from the top of the repository. It runs ngspice-45 with the kit's HV models (cornerMOShv.lib,
sections mos_tt, mos_ss and mos_ff), one thread per run and two runs at a time, and takes about
30 s for 175 runs. Each run has its own folder under build/runs/issue7/, and the printed tables
are kept in build/runs/issue7/summary.txt. Both are outside version control.

| File | Content |
|---|---|
| vcm_stack.sp | two diode-connected sg13_hv_nmos in series with their bulk at VSS, fed from VDD by an ideal 0.25 µA source, in two sizes (short W/L = 1/1 µm, long W/L = 2/5 µm) |
| tswitch_ron.sp | on-resistance DMID to VCMR with A at VDD, from two copies held at +1 mV and −1 mV, VCMR swept from 0.4 V in 10 mV steps |
| tswitch_reset.sp | DMID on 5 pF released from VCMR ± 1.65 V with A at VDD for 3.5 µs (1 ns steps), ideal VCMR |
| tswitch_leak.sp | current out of DMID with A low and AB high, and single devices (W = 1 µm, VGS = 0) at the drop VDD − VCMR and at 1.65 V |

The reset deck places ground at VCMR and moves the rails by −VCMR, so that the simulator's
tolerances act on the settling error itself. Halving the time step and setting reltol to 10⁻⁶
changed the worst result (1.6993 µV) in the fifth digit.

Settling from 1.65 V to 1 µV takes ln(1.65·10⁶) = 14.3 time constants. With 5 pF on DMID the
small-signal limit is therefore τ ≤ 245 ns, or an on-resistance of at most 48.9 kΩ.

## VCMR of the stand-in stack

| Condition | VCMR, short stack | VCMR, long stack | VT of the upper diode (short, long) |
|---|---|---|---|
| tt, 27 °C, 3.3 V | 1.410 V | 1.531 V | 0.769 V, 0.748 V |
| ss, −40 °C, 3.0 V | 1.601 V | 1.748 V | 0.872 V, 0.861 V |
| ss, 85 °C, 3.0 V | 1.424 V | 1.537 V | 0.781 V, 0.753 V |
| ff, 85 °C, 3.6 V | 1.205 V | 1.312 V | 0.661 V, 0.631 V |
| ff, 85 °C, 3.0 V | 1.205 V | 1.312 V | 0.661 V, 0.631 V |

The ideal current source makes VCMR independent of VDD.

## Reset at each condition's own VCMR

τ is the on-resistance times 5 pF. The tail time constant fitted between 1 mV and 10 µV agrees
with it within 0.5 % in every run that settles. The error is taken at 3.5 µs after the + step.

| Condition | Stack | VCMR | R_on | τ | t(1 µV), + step | t(1 µV), − step | Error at 3.5 µs |
|---|---|---|---|---|---|---|---|
| tt, 27 °C, 3.3 V | short | 1.410 V | 9.6 kΩ | 48 ns | 0.78 µs | 0.67 µs | 0.4 nV |
| tt, 27 °C, 3.3 V | long | 1.531 V | 10.9 kΩ | 54 ns | 0.90 µs | 0.75 µs | 0.4 nV |
| ss, −40 °C, 3.0 V | short | 1.601 V | 16.1 kΩ | 81 ns | 1.67 µs | 1.09 µs | 10 fV |
| ss, −40 °C, 3.0 V | long | 1.748 V | 28.1 kΩ | 141 ns | not within 3.5 µs | 1.81 µs | **1.70 µV** |
| ss, 85 °C, 3.0 V | short | 1.424 V | 19.4 kΩ | 97 ns | 1.72 µs | 1.32 µs | 6.2 nV |
| ss, 85 °C, 3.0 V | long | 1.537 V | 24.1 kΩ | 120 ns | 2.26 µs | 1.62 µs | 7.5 nV |
| ff, 85 °C, 3.6 V | short | 1.205 V | 8.0 kΩ | 40 ns | 0.61 µs | 0.56 µs | 0.12 µV |
| ff, 85 °C, 3.6 V | long | 1.312 V | 8.5 kΩ | 42 ns | 0.65 µs | 0.59 µs | 0.12 µV |

The remaining error at ff, 85 °C is static. It is the leakage of the junctions on DMID through
R_on, the same every cycle, and it is present before the step.

The + step (DMID above VCMR) is the slow one, because it is slew-limited. MN2 conducts with its
source at VCMR and its gate overdrive VDD − VCMR − VT, and MN1 follows it. With the long stack at
ss and −40 °C, DMID falls at about 0.9 V/µs (about 4.4 µA) for 1.9 µs before the exponential tail
begins. The small-signal limit is therefore optimistic. R_on stays below 48.9 kΩ up to a VCMR of
1.83 V at ss and −40 °C, but the step already misses 1 µV at 1.75 V.

## Limit on VCMR

VCMR was swept from 1.30 V in 25 mV steps at both ss conditions. The table gives the highest VCMR
at which the + step settles to 1 µV, with the threshold of MN2 at that source voltage (body effect
included) and the overdrive VDD − VCMR − VT that remains.

| Condition | Settled within | Highest VCMR | VT of MN2 | Overdrive |
|---|---|---|---|---|
| ss, −40 °C, 3.0 V | 3.5 µs | 1.744 V | 1.028 V | 0.23 V |
| ss, −40 °C, 3.0 V | 1.75 µs | 1.613 V | 1.012 V | 0.38 V |
| ss, 85 °C, 3.0 V | 3.5 µs | 1.665 V | 0.962 V | 0.37 V |
| ss, 85 °C, 3.0 V | 1.75 µs | 1.433 V | 0.932 V | 0.64 V |

At a VCMR of 1.8 V and ss, −40 °C the threshold of MN2 is 1.035 V, lower than the 1.2 V estimated
in the second review of the plan (issue 7). The switch does turn on there (R_on = 39 kΩ), but the
+ step still leaves 39 mV after 3.5 µs. At 85 °C the lower mobility needs more overdrive, and the
+ step fails above 1.665 V, which neither stack reaches at that temperature.

## Wider switches at ss, −40 °C, 3.0 V

| MN1 | MN2 | t(1 µV) at VCMR = 1.748 V | t(1 µV) at VCMR = 1.8 V |
|---|---|---|---|
| 0.6 µm | 0.6 µm | not within 3.5 µs (1.70 µV left) | not within 3.5 µs (39 mV left) |
| 0.6 µm | 1.2 µm | 2.53 µs | not within 3.5 µs (14.5 µV left) |
| 0.6 µm | 2.4 µm | 2.09 µs | 3.17 µs |
| 1.2 µm | 1.2 µm | 1.62 µs | 2.49 µs |

When A falls, the channel charge of MN2 goes to the T-node and to VCMR, and MP3 then pulls the
T-node to VDD. A wider MN2 should therefore add little to the charge injected into DMID, while a
wider MN1 adds to it in proportion. The injection of these variants was not simulated.

## Leakage at ff, 85 °C, 3.0 V and 3.6 V

Currents in pA. The drop is VDD − VCMR.

| VDD | Stack | Drop | Out of DMID (tswitch off) | n, L = 0.45 µm | n, L = 1 µm | p, L = 0.4 µm | p, L = 1 µm |
|---|---|---|---|---|---|---|---|
| 3.0 V | short | 1.795 V | 0.0055 | 14.07 | 1.87 | 21.81 | 2.69 |
| 3.6 V | short | 2.395 V | 0.0049 | 18.13 | 2.02 | 24.21 | 2.72 |
| 3.0 V | long | 1.688 V | 0.0063 | 13.45 | 1.84 | 21.41 | 2.68 |
| 3.6 V | long | 2.288 V | 0.0057 | 17.33 | 1.99 | 23.76 | 2.71 |

At 3.6 V the drop of every switch whose open side follows VDD grows by 0.60 V, because the stack
holds VCMR. That raises the leakage of a minimum-length sg13_hv_nmos by 29 % and of a
minimum-length sg13_hv_pmos by 11 %, and of 1 µm devices by 1 to 8 %. The tswitch itself stays
near 5 fA out of DMID at both supplies, because the T-node at VDD takes the drop and MN1 sees a
negative gate-source voltage. At a fixed 1.65 V drop the same decks give 13.2, 1.83, 21.3 and
2.68 pA, within 8 % of the figures of finding 5 in Design review of the plan, revision 1.

## Verdict

The case holds at ss, −40 °C, 3.0 V. The tswitch turns on, but with a two-diode VCMR of long
devices (1.748 V) the + step misses 1 µV at the end of phase A, and at the 1.8 V of the review's
estimate it misses by a factor of about 40 000. With short devices (1.601 V) the reset settles in
1.67 µs, just inside half of phase A. The result depends on the stack's sizing and on a bias
current that is not designed yet, so the reset is marginal rather than safe.

The `vcm` cell must keep VCMR ≤ VDD_min − VT,n(ss, VSB = VCMR) − V_ov at 3.0 V, with V_ov = 0.38 V
at −40 °C and 0.64 V at 85 °C for the provisional tswitch. This leaves half of phase A as margin
and means VCMR ≤ 1.61 V at −40 °C and ≤ 1.43 V at 85 °C. The check itself is tswitch_reset.sp on
the real `vcm` output at ss, 3.0 V, −40 °C and 85 °C, both step signs, with 1 µV reached within
1.75 µs. If the stack cannot meet it, a wider MN2 is the cheaper change on the tswitch side,
because its channel charge does not reach DMID to first order.

At ff, 85 °C, 3.6 V the reset is fastest and the tswitch leaks only a few fA, so the crossing does
not harm DMID. For the other switches the extra 0.60 V of drop raises minimum-length leakage by up
to 29 %, so their lengths must be sized at the worse of 3.0 V and 3.6 V.

## What was not run

- A real `vcm` cell, its bias current over the rppd corners, and its bypass capacitor.
- The A edge, the non-overlap time, clock feedthrough and the kick as a charge from the electrode
  (the step here is an initial condition of DMID).
- The charge injection of the wider switches.
- Layout parasitics, mismatch, ss at 3.6 V and ff at −40 °C.
- The low side of the kick. With VCMR near 1.2 V the − step takes DMID to about −0.45 V, where its
  junctions begin to conduct. The runs at ff, 85 °C settled normally, but substrate injection into
  neighbouring nodes was not studied.
