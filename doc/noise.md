# Noise budget

The modulator's in-band noise is counted in x, the sensor's normalised input, so that every source can be set against one budget. A dynamic range of 90 dB leaves P_n = 1.250e-10 x² in the 250 Hz band. White noise of variance s² added to x once a cycle puts s²/OSR in band (OSR = 256). The reset noise of DMID and ota1's noise enter that way. Noise at int2's input is first-order shaped by the first integrator, and the comparator's noise is shaped like the quantisation error.

Run `make noise` (`skold noise`) to write this page into build/doc/ from build/sizing.json and the gm/ID tables, and `make reports` to copy it here. Every figure below comes from that run with the default spec. signoff compares the copy with each fresh build.

## Terms at each corner

Each entry is the term's in-band noise in x² with its share of P_n.

| Term | Largest share | tt | ss_hot | ff_cold |
| --- | --- | ---: | ---: | ---: |
| quantisation | none | 1.60e-11 (12.8 %) | 1.60e-11 (12.8 %) | 1.60e-11 (12.8 %) |
| reset | 15.0 % | 1.30e-11 (10.4 %) | 1.87e-11 (15.0 %) | 8.48e-12 (6.8 %) |
| ota1 | 40.0 % | 3.29e-11 (26.3 %) | 4.72e-11 (37.8 %) | 2.16e-11 (17.3 %) |
| int2 and comparator | 10.0 % | 1.44e-13 (0.1 %) | 2.08e-13 (0.2 %) | 9.43e-14 (0.1 %) |
| total | 100 % | 6.20e-11 (49.6 %) | 8.22e-11 (65.7 %) | 4.62e-11 (36.9 %) |
| predicted DR | 84 dB (row 1) | 93.0 dB | 91.8 dB | 94.3 dB |

The quantisation term is the in-band noise of the behavioural loop (post/skold_post) at -60 dBFS over 2^17 cycles at the worst of 8 tone phases, 1.596e-11, rounded up. The worst corner is ss_hot.

## How each term is found

The capacitors come from build/sizing.json: ΣC = 2.00 pF, C_p,mid = 2.00 pF, C_cds = 4.74 pF, C_int1 = 7.40 pF, C_s2 = 0.50 pF, C_dac2 = 0.147 pF and C_int2 = 0.67 pF, so that g = C_cds/(ΣC + C_p,mid + C_cds) = 0.542 of DMID's charge reaches the summing node.

The reset noise is the charge kT·(ΣC + C_p,mid + C_cds) that the tswitch leaves on DMID, divided by the charge (VDD/2)·ΣC of one unit of x. An error voltage e at the summing node moves C_cds·(1 − g)·e into C_int1, which is worth (ΣC + C_p,mid)/((VDD/2)·ΣC)·e in x. ota1 is sampled twice a cycle: across C_cds when s_fb opens at the end of phase A, and at the summing node when s_int opens at the end of phase B. Both samples are white and independent, so their variances add. The reset formula takes the summing node as AC ground, which ota1 holds only within its bandwidth, so it is an upper bound.

skold finds each sample by nodal analysis of the phase's small-signal network, integrated from 1 kHz to 10 GHz. Every device of ota1 is its predicted gm, gds and Cgg with a thermal noise current of 4kT·n·γ·gm, where n comes from the peak gm/ID of its table and γ goes from 1/2 in weak to 2/3 in strong inversion. The switches are their on-resistance, read from the tables at ota1's common-mode level. In phase A, s_fb connects ota1's output to the summing node, C_cds goes to DMID, and DMID holds the sensor, C_p,mid and the tswitch to VCMR. In phase B, C_int1 closes the loop through s_int, the summing node sees C_cds in series with the floating DMID, and C_s2 loads the output.

| ota1 in the networks | tt | ss_hot | ff_cold |
| --- | ---: | ---: | ---: |
| input-referred white noise (nV/√Hz) | 25.6 | 30.6 | 20.5 |
| share of it from the input pair | 57.2 % | 56.5 % | 58.0 % |
| share of it from the I_L sources | 11.5 % | 11.8 % | 11.2 % |
| share of it from the mirrors | 31.3 % | 31.6 % | 30.9 % |
| share of it from the tail | 0.0 % | 0.0 % | 0.0 % |
| on-resistance of s_fb (kΩ) | 1.64 | 3.47 | 0.88 |
| on-resistance of s_int (kΩ) | 3.43 | 6.10 | 1.91 |
| on-resistance of the tswitch (kΩ) | 7.03 | 15.31 | 3.74 |
| phase-A sample across C_cds (µV rms) | 41.6 | 43.5 | 37.8 |
| phase-B sample at the summing node (µV rms) | 63.2 | 70.1 | 55.2 |
| noise bandwidth of phase A (MHz) | 2.64 | 2.02 | 3.40 |
| noise bandwidth of phase B (MHz) | 6.09 | 5.25 | 7.25 |
| feedback factor in phase B | 0.769 | 0.770 | 0.769 |
| x per volt at the summing node | 1.212 | 1.333 | 1.111 |
| reset charge (aC rms) | 190.3 | 207.8 | 167.7 |

## Least ΣC

With C_p,mid = 2.00 pF and the other capacitors kept, the least ΣC that still gives a DR of 84 dB at every corner is 0.57 pF.

## Checks against ngspice

Two signoff benches hold these terms against an integrated ngspice .noise run at every corner, on the extracted cells. `noise_ktc` samples onto C_s2 through the sized tgate, and compares kT/C_s2 with the noise of C_s2. `int1_noise` holds the phase-A and the phase-B networks above, with the extracted ota1, tgate and tswitch. It compares ota1's part of the noise across C_cds in phase A, the tswitch's part of DMID's charge, and ota1's part of phase B referred to x through the sensor's own transfer. Each bench prints skold's figure, the simulated one and their difference in dB, which a goal holds within ±1 dB. The flicker noise of the devices is left out of the integrals, because the correlated double sampling of phase A removes it in band. The decks read the capacitors from build/noise/network.spice and skold's figures from build/noise.json, both written by `make noise`. You can run a bench at one corner with `signoff sim signoff/cdc.toml int1_noise --corner tt`, or on the schematic netlists without signoff with `python3 benches/noise_post.py schematic int1 tt`.
