# Switches

The integrators hold 14 switches: 1 tswitch, 11 transmission gates and 2 single devices. Each is a `[[switch]]` entry of the spec, with its kind, its two nodes, the phase that turns it on, the levels of its nodes while it is off, the step it settles while it is on, its load, and the cell that draws it. `skold size` sizes every switch from the leakage and on tables that `skold tables` sweeps, and `skold build` draws one cell for each cell name, from the widest and longest devices of the switches that share it.

`make check-switches` (`skold check-switches`) simulates the committed netlists of the drawn cells in ngspice and writes this page into build/doc/, and `make reports` copies it here. signoff compares the copy with each fresh build. Every figure in a column marked *size* comes from `skold size`, and every figure marked *ngspice* from `skold check-switches`. The check fails on a switch whose ngspice on-resistance or leakage breaks its limit, whose on-resistance from the tables lies more than 10 % under or 25 % over ngspice's, or whose leakage bound lies under 90 % of ngspice's at any point, unless signoff/pending lists it as `skold:miss:switch_NAME`.

## Levels

The levels of a node are named. A range is tried every 0.05 V or closer, and the sizing takes the worst point. VCMX is ota1's common mode. VCMR spans the two-diode stand-ins of the crossing study. v1 and v2 swing about VCMX by the largest |u1| and |u2| of the ideal loop that the capacitor sizing found, 2.235 a1 VDD/2 and 4.186 a1 c2 VDD/2. DMID moves by (VDD/2) ΣC (FS + 1)/(ΣC + C_p,mid + C_cds) while it floats in phase B.

| Level | 3.0 V | 3.6 V |
|---|---|---|
| VDD | 3.000 V | 3.600 V |
| VSS | 0.000 V | 0.000 V |
| VCMR | 1.200 to 1.750 V | 1.200 to 1.750 V |
| VCMX | 1.500 V | 1.500 V |
| VCMX±V1 | 1.009 to 1.991 V | 0.911 to 2.089 V |
| VCMX±V2 | 0.817 to 2.183 V | 0.680 to 2.320 V |
| VCMR±DMID | 0.685 to 2.265 V | 0.582 to 2.368 V |
| VSS..VDD | 0.000 to 3.000 V | 0.000 to 3.600 V |

## Length

The offset row allows 5e-4 in x, and leakage may take 10 % of it, 5.00e-5. The share is divided equally among the 4 switches with a counting node (tsw, s_fb, s_int, s_rst1), so each may leave 1.250e-5 in x. A charge q on DMID is worth 2q/(VDD ΣC) in x, and on S or P 2q/(VDD ΣC g), with g = C_cds/(ΣC + C_p,mid + C_cds) = 0.542. Leakage counts for half a cycle (3.906 µs), on DMID and S in phase B and on P in phase A.

Each terminal on a counting node is taken at its device's drain current, from the leakage table at ff and 85 °C at the device's own off-state VGS, VDS and VSB, with the gate at its off rail and the half-size dummies on. The drain current bounds either end of an off device, because at the higher end the channel, the junction and gate-induced drain leakage all flow one way, and the lower end's junction sees less reverse bias. The worst point over the off levels is taken at 3.0 V and at 3.6 V, and the length is the shortest of the table (the kit's least, 0.6, 0.8, 1, 1.5, 2, 3 or 5 µm) whose worse supply keeps the switch within its part. Where gate-induced drain leakage and the junctions outweigh the channel, a longer device leaks no less, so the least length is kept.

## Width

The on-resistance is taken from the on table at ss_hot, over the levels the switch settles to, with the gates at the corner's 3.0 V. The RC of the switch and its load must settle the largest step to 1 µV within its phase less the 20 ns non-overlap (3.886 µs), and switches that charge one capacitor in series share that time constant. A switch inside ota1's loop also keeps the pole of its on-resistance and its load at least 5 times above the loop's unity-gain frequency, gm1/(2π C_cds) in phase A and β gm1/(2π (C_s2 + C_int1 (1 − β))) in phase B, with gm1 of ota1's input pair at ss_hot from its sizing. Widths are sized for 90 % of the lower limit, in steps of 50 nm, at least twice the kit's least width under a tgate's half-size dummies and at least the width whose dummy keeps the kit's least width under a tswitch's, and a tgate takes the least sum of nmos and pmos width.

## Switch list

Sizes are W/L in µm. A tswitch's nmos are its two series devices and its pmos the pull-up of their middle node. VGS and VDS are the off-state ranges at 3.6 V in the nmos sense, so a negative VGS is off for either kind. For a tswitch they are those of the series device on DMID, whose other end the pull-up holds at VDD.

| Switch | Nodes | On | Cell | nmos | pmos | Off VGS (V) | Off VDS (V) |
|---|---|---|---|---|---|---|---|
| tsw | VCMR, DMID | A_d | tswitch | 0.9/0.45 | 0.3/0.4 | n −2.37 to −0.58 | n 1.23 to 3.02 |
| s_fb | OUT1, S | A | s_fb | 1.8/0.45 | 0.6/0.4 | n −1.50 to −0.91, p −2.10 to −1.51 | n 0.00 to 0.59, p 0.00 to 0.59 |
| s_int | OUT1, P | B | s_int | 0.75/0.45 | 2/0.4 | n −1.50 to −0.91, p −2.10 to −1.51 | n 0.00 to 0.59, p 0.00 to 0.59 |
| s_rst1 | P, S | RST | s_rst1 | 0.6/0.45 | 0.6/0.4 | n −1.50 to −0.91, p −2.10 to −1.51 | n 0.00 to 0.59, p 0.00 to 0.59 |
| s2_in | OUT1, CS2L | B_d | tgate | 0.6/0.45 | 0.6/0.4 | n −1.50, p −2.10 | n 0.00, p 0.00 |
| s2_ref | VCMX, CS2R | B | tgate | 0.6/0.45 | 0.6/0.4 | n −1.50, p −2.10 | n 0.00, p 0.00 |
| s2_cm | VCMX, CS2L | A_d | tgate | 0.6/0.45 | 0.6/0.4 | n −1.50 to −0.91, p −2.10 to −1.51 | n 0.00 to 0.59, p 0.00 to 0.59 |
| s2_sum | S2, CS2R | A | tgate | 0.6/0.45 | 0.6/0.4 | n −1.50, p −2.10 | n 0.00, p 0.00 |
| d2_hi | CD2L, VDD | B_d&y | dac2 |  | 0.3/0.4 | p 0.00 | p 2.10 |
| d2_lo | CD2L, VSS | B_d&yb | dac2 | 0.3/0.45 |  | n 0.00 | n 1.50 |
| d2_ref | VCMX, CD2R | B | tgate | 0.6/0.45 | 0.6/0.4 | n −1.50, p −2.10 | n 0.00, p 0.00 |
| d2_cm | VCMX, CD2L | A_d | tgate | 0.6/0.45 | 0.6/0.4 | n −1.50 to 0.00, p −2.10 to 0.00 | n 0.00 to 2.10, p 0.00 to 2.10 |
| d2_sum | S2, CD2R | A | tgate | 0.6/0.45 | 0.6/0.4 | n −1.50, p −2.10 | n 0.00, p 0.00 |
| s_rst2 | OUT2, S2 | RST | tgate | 0.6/0.45 | 0.6/0.4 | n −1.50 to −0.68, p −2.10 to −1.28 | n 0.02 to 0.82, p 0.02 to 0.82 |

## Leakage and settling

Leakage is the worst current out of the counting nodes at ff and 85 °C, at 3.0 V / 3.6 V, and its error in x is ngspice's at the worse supply. The sizing's figure is a bound, so it lies above ngspice's where a source end of a device faces the node. R_on is the largest over the levels the switch settles to at ss_hot, and τ is the sizing's R_on times the load.

| Switch | Leakage, size (pA) | Leakage, ngspice (pA) | Error in x, ngspice | R_on, size (Ω) | R_on, ngspice (Ω) | Limit (Ω) | Load (pF) | τ, size (ns) |
|---|---|---|---|---|---|---|---|---|
| tsw | 0.026 / 0.035 | 0.022 / 0.023 | 2.83e-8 | 30374 | 30590 | 33822 | 8.736 | 265.4 |
| s_fb | 0.435 / 1.599 | 0.209 / 0.532 | 1.06e-6 | 3413 | 3294 | 3872 | 4.736 | 16.2 |
| s_int | 1.466 / 5.352 | 1.478 / 5.405 | 1.08e-5 | 5748 | 5837 | 6499 | 1.677 | 9.6 |
| s_rst1 | 0.741 / 3.039 | 0.543 / 2.013 | 4.03e-6 | 9071 | 9266 | 40077 | 7.400 | 67.1 |
| s2_in | not counted | not counted |  | 17854 | 17619 | 296557 | 0.500 | 8.9 |
| s2_ref | not counted | not counted |  | 9071 | 9266 | 296557 | 0.500 | 4.5 |
| s2_cm | not counted | not counted |  | 9071 | 9266 | 296557 | 0.500 | 4.5 |
| s2_sum | not counted | not counted |  | 9071 | 9266 | 296557 | 0.500 | 4.5 |
| d2_hi | not counted | not counted |  | 22296 | 20029 | 932476 | 0.147 | 3.3 |
| d2_lo | not counted | not counted |  | 6821 | 6423 | 932476 | 0.147 | 1.0 |
| d2_ref | not counted | not counted |  | 9071 | 9266 | 932476 | 0.147 | 1.3 |
| d2_cm | not counted | not counted |  | 9071 | 9266 | 932476 | 0.147 | 1.3 |
| d2_sum | not counted | not counted |  | 9071 | 9266 | 932476 | 0.147 | 1.3 |
| s_rst2 | not counted | not counted |  | 9071 | 9266 | 429476 | 0.674 | 6.1 |

## Cells

A tgate cell has ports A, B, EN, ENB, VDD and VSS, with its dummies on B. The tswitch has DMID, VCMR, A, AB, VDD and VSS, with its dummy on DMID. The plate driver has OUT, UPB (low ties OUT to VDD), DOWN (high ties OUT to VSS), VDD and VSS.

| Cell | Kind | Switches | nmos (µm) | pmos (µm) | Dummy (µm) |
|---|---|---|---|---|---|
| tswitch | tswitch | tsw | 0.9/0.45 | 0.3/0.4 | 0.61/0.45 |
| s_fb | tgate | s_fb | 1.8/0.45 | 0.6/0.4 | half of each |
| s_int | tgate | s_int | 0.75/0.45 | 2/0.4 | half of each |
| s_rst1 | tgate | s_rst1 | 0.6/0.45 | 0.6/0.4 | half of each |
| tgate | tgate | s2_in, s2_ref, s2_cm, s2_sum, d2_ref, d2_cm, d2_sum, s_rst2 | 0.6/0.45 | 0.6/0.4 | half of each |
| dac2 | driver | d2_hi, d2_lo | 0.3/0.45 | 0.3/0.4 |  |

## Charge injection and reset of the tswitch

When A_d falls, the tswitch leaves charge on the floating DMID, worth 2q/(VDD ΣC) in x. The signoff bench `tswitch_inj` holds it within ±0.04 %FS, 40 % of the offset row, on the extracted cell at every corner and at VCMR of 1.2, 1.5 and 1.75 V, and signoff's spec table gives its figures. The tswitch study of issue 10 runs the same bench at the four crossings, over widths and dummy ratios, and the reset of DMID at ss and 3.0 V, which sets the highest VCMR that the vcm cell may give.

A tswitch leaves nearly all of MN1's channel on DMID, because T hands its part back through MN1, so its dummy is wider than half. The dummy of tsw is 0.68 of MN1's width (0.61 µm), the `dummy_ratio` of its switch entry, which the tswitch dummy study takes as the ratio with the least worst charge of the extracted cell over the corners, the crossings and VCMR. The cell keeps DMID's wiring clear of T, whose rise to VDD at the turn-off would otherwise add its own charge.
