# vcm

The vcm cell makes the two mid-rail levels of the front end. VCMR is the level to which the
tswitch resets DMID in phase A, and VCMX is ota1's reference, on its non-inverting input. Each is
one long diode-connected sg13_hv_nmos on its bias current from the `bias` cell (IVR and IVX),
drawn as series fingers of 1 by 8 µm that share one gate, and each has a cap_cmim bypass of its
own in the array cells `cvcmr` and `cvcmx`. The cell holds no PMOS and needs no VDD.

A long diode runs in strong inversion at 0.25 µA, where its overdrive grows with temperature as
fast as its threshold falls. On a fixed 0.25 µA VCMR moves 0.19 V, from 1.222 V at ff_cold to
1.410 V at ss_hot (`vcm_kick` before the kicks), and it rises slightly with temperature, so its
highest level falls at ss_hot and its lowest at ff_cold, both corners of the gm/ID tables. The
price is that a level in strong inversion follows its current: the bias cell's IVR runs from
0.188 to 0.334 µA over the crossings, and VCMR with it (see Crossings).

## Ports

| Cell | Port | Direction | Function |
|---|---|---|---|
| `vcm` | VCMR | inout | reset level; IVR from `bias` enters here |
| `vcm` | VCMX | inout | ota1's reference; IVX from `bias` enters here |
| `vcm` | VSS | supply | ground and substrate ring |
| `cvcmr` | TOP | inout | tie to VCMR |
| `cvcmr` | BOT, DUM | inout | tie to VSS |
| `cvcmx` | TOP | inout | tie to VCMX |
| `cvcmx` | BOT, DUM | inout | tie to VSS |

The bias currents are sourced into the tops of the diodes, which are the outputs, so the cell
has no separate IVR and IVX pins. The ports are labelled on Metal3 (VCMR, VCMX) and on the
Metal1 ring (VSS). The array cells are those of the capacitor arrays (see the capacitor
document), here with one large unit each.

## Sizing

`make size` writes the cell into the `vcm` part of build/sizing.json with the reason for each
value. The inputs are the `[vcm]` section of specs/cdc.toml.

| Key | Value | Meaning |
|---|---|---|
| `ivr_ua`, `ivx_ua` | 0.25, 0.25 | bias currents of the two diodes (the `bias` cell's IVR and IVX) |
| `w_um`, `l_um` | 1.0, 8.0 | every finger of both diodes |
| `reset_limit` | 1.68 V at −40 °C, 1.49 V at 85 °C | highest VCMR at which the tswitch resets DMID to 1 µV in half of phase A at ss and 3.0 V (tswitch study of issue 10) |
| `kick_limit` | 1.796 V at −40 °C, 1.721 V at 85 °C | the same within the whole of phase A |
| `vcmx_noise_share` | 0.25 | share of DMID's reset noise that VCMX's sampled noise may add |

Limits are read straight between their two temperatures and held beyond them.

**Levels.** Fingers in series on one gate are taken as one finger that carries the current times
their count, which the gradual-channel picture makes exact. skold reads the tables at that
density at VSB = 0 and VDS = VGS. For VCMR it takes the count with the greatest least margin to
the window from `[switching] vcmr`'s lowest level (1.2 V) to the lower of its highest (1.75 V)
and `reset_limit` at the corner's temperature. For VCMX it takes the count whose level at tt lies
nearest ota1's `vcm` (1.5 V).

| Diode | Fingers | Tables tt | Tables ss_hot | Tables ff_cold | Least margin |
|---|---|---|---|---|---|
| VCMR | 12 | 1.326 V | 1.421 V | 1.239 V | 39 mV, at ff_cold |
| VCMX | 19 | 1.505 V | 1.633 V | 1.387 V | |

The kit's model gives series fingers a lower level than the gradual-channel picture, so the
extracted diodes on 0.25 µA sit 11 to 21 mV below these predictions (VCMR 12, 11 and 17 mV at
tt, ss_hot and ff_cold from `vcm_kick`'s level before the kicks, and VCMX 15, 14 and 21 mV from
`vcm_dc` on ideal sources before the bias cell was merged). A single 1 by 8 µm
finger on 3 µA gives 1.326 V at tt in ngspice, as the table does, while the 12 fingers on
0.25 µA give 1.314 V. The error widens the margin at the top of the window and narrows it at
the bottom.

**Bypass of VCMR.** In the worst order of the edges, the tswitch has carried the whole of DMID's
phase-B step onto VCMR before the electrode returns. That moves the charge VDD·C0·(1 + FS)
(4.95 pC at tt, 4.50 pC at ss_hot, 5.40 pC at ff_cold) onto DMID and the bypass together, so VCMR
jumps by that charge over 8.74 pF plus the bypass. The bypass is the least that keeps the jump
below `kick_limit` at every corner. ss_hot decides, with 4.50 pC from 1.421 V to 1.721 V, so
C_vcmr = 4.50 pC / 0.300 V − 8.74 pF = 6.25 pF.

**Bypass of VCMX.** A change of VCMX between the end of phase A and the end of phase B moves the
charge of C_cds in series with the rest of DMID's capacitance, C_eff = C_cds·(C_DMID − C_cds)/C_DMID
= 2.17 pF, into C_int1. The diode and its bias source each leave about kT/C on the bypass and
both samples count, so the term is 2·C_eff²·kT/C_vcmx against the reset noise kT·C_DMID. A
quarter of it gives C_vcmx = 4.31 pF.

| Cell | Value | Unit | Area |
|---|---|---|---|
| `cvcmr` | 6.25 pF | one of 64.5 µm | 5268 µm² |
| `cvcmx` | 4.31 pF | one of 53.53 µm | 3796 µm² |
| `vcm` | | | 1268 µm² |

The three cells take 10 332 µm², 17 % of the core's 60 000 µm² target.

## What "recovers" means

The charge that int1 integrates in phase B does not depend on where VCMR settled, because DMID
floats in phase B. So VCMR need not return to its own DC level within phase A. It must be back
inside the window of the tswitch when the tswitch opens: at least 1.2 V, the lowest level the
switch leakage and injection were sized over, and at most the half-phase reset limit (1.49 V at
85 °C, 1.68 V at −40 °C), so that every turn-off and every phase B happen where the tswitch was
sized and the next reset completes. While the kick lasts, VCMR may rise as far as `kick_limit`,
up to which the tswitch still resets within the phase.

The diode sinks current easily but sources only its bias, so a kick that pulls VCMR down is
restored at 0.25 µA, while one that lifts it is sunk quickly. Over the pattern this shows as a
downward shift of VCMR's mean.

Note that the return of the electrode at AD↑ takes back the charge of the phase-B step, so in
every cycle the net charge through the tswitch is zero, apart from the tswitch's own charge.
The electrode kicks VCMR only for as long as the electrode's return lags the tswitch's turn-on.

## Benches

| Bench | What it does | Time a corner |
|---|---|---|
| `vcm_dc` | the levels on the drawn `bias` cell, which also feeds ota1 and ota2, and ota1 as a follower swept from 0.6 V to VDD − 0.1 V; its input range is where its gain stays at 60 dB (`ota1_linear_gain_db`) and its supply current within 5 % of that at VCMX | under 2 s, with the bias cell |
| `vcm_kick` | 32 cycles of the kick pattern y = +1, +1, +1, −1 at x = 0.5 and the reverse at x = −0.5, with the sensor (C0·(1 ± x)), C_p,mid and C_cds on DMID, the drawn tswitch on AD and ADN, the vcm cell with both bypasses on ideal sources at the `[bias]` values, and the electrode's return 1 µs after AD↑ (`lag`) | 4 to 6 s for each x, so about 12 s a corner; the bias cell in its place would take 21 s a run |

The kick bench prints, over the last eight cycles, VCMR's mean and its shift from the level
before any kick, its lowest and highest value at the end of each phase A (2 ns before AD falls),
its peak and trough, DMID's distance from VCMR as the tswitch opens (`reset_err_uv`) and the
cell's current. benches/vcm_post.py computes them from the run's waveforms. `idd_ua` is the
cell's whole supply current, IVR plus IVX as they arrive, measured through 0 V sources.

## Figures

Every figure below is on the extracted cells, from `signoff sim signoff/cdc.toml vcm_dc` and
`signoff sim signoff/cdc.toml vcm_kick`.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| IVR from the bias cell (`vcm_dc`) | 0.2511 µA | 0.2536 µA | 0.2490 µA |
| VCMR (`vcm_dc`) | 1.3151 V | 1.4157 V | 1.2210 V |
| VCMX (`vcm_dc`) | 1.4913 V | 1.6267 V | 1.3642 V |
| ota1's input range in unity gain (`vcm_dc`) | 0.995 to 2.865 V | 1.030 to 2.625 V | 0.955 to 3.020 V |
| VCMX's margin to it (`vcm_dc`) | 496 mV | 597 mV | 409 mV |
| `idd_ua` (`vcm_dc`) | 0.502 µA | 0.507 µA | 0.498 µA |
| VCMR on ideal 0.25 µA (`vcm_kick`, before the kicks) | 1.3136 V | 1.4098 V | 1.2221 V |
| VCMR at the ends of phase A, x = ±0.5 | 1.3024 to 1.3196 V | 1.4023 to 1.4146 V | 1.2035 to 1.2296 V |
| VCMR's peak, x = +0.5 | 1.6375 V | 1.6880 V | 1.5928 V |
| VCMR's trough, x = −0.5 | 0.987 V | 1.125 V | 0.848 V |
| shift of VCMR's mean, x = −0.5 and +0.5 | −1.83, −1.74 mV | −1.33, −1.20 mV | −3.25, −3.57 mV |
| `reset_err_uv`, x = −0.5 and +0.5 | 17.5, 26.6 µV | 22.4, 30.8 µV | 17.5, 30.6 µV |

`reset_err_uv` is well above 1 µV because VCMR is still being restored by IVR as the tswitch
opens, and DMID follows it through the switch. By the argument above this does not enter the
integrated charge.

With the electrode returning at AD↑ itself (`signoff sim signoff/cdc.toml vcm_kick --at lag=0`),
the kicks nearly cancel. VCMR then stays within 1.2917 to 1.3298 V at tt, 1.4005 to 1.4154 V at
ss_hot and 1.1756 to 1.2586 V at ff_cold, its mean moves up by 0.7 to 2.1 mV (the charge of the
tswitch's T node at each turn-on), and `reset_err_uv` is 4.1 to 4.8 µV.

**Hand calculation.** At tt and x = 0.5 the DP step of 3.3 V on 1.5 pF lifts VCMR by
4.95 pC / (8.74 pF + 6.25 pF) = 0.330 V, from 1.3136 V to 1.644 V. The bench gives 1.6375 V,
6 mV lower, because the diode sinks part of the charge during the 1 µs before the return. The
cargo test `kick_and_bypass_against_the_hand_calculation` holds skold's kick (5.4 pC at 3.6 V)
and both bypass formulas to hand values.

## Crossings

`python3 studies/vcm_crossings.py` runs both benches at the six crossings and at ss_hot on the
extracted cells, with the diodes on the bias cell, and the tswitch's reset at 3.0 V with the VCMR
found there. The vcm crossing study gives every figure. At ss, −40 °C and 3.0 V the bias cell
gives 0.1885 µA, VCMR is 1.2702 V, and the drawn tswitch resets DMID from the 0.515 V kick to
1 µV in 0.683 µs, against the 1.75 µs of half of phase A.

Two crossings miss, both with the passives swapped against the transistors. At ss, 85 °C, 3.0 V
with the rppd at bcs, IVR is 0.3336 µA and VCMR 1.5360 V, 46 mV above the half-phase limit; the
tswitch resets in 1.930 µs, within phase A but not within half of it. At ff, −40 °C, 3.6 V with
the rppd at wcs, IVR is 0.1883 µA and VCMR 1.1466 V, 53 mV below the 1.2 V from which the switch
leakage and injection were sized (67 mV at the ends of phase A under the kicks).

## Known limits

- VCMR follows the bias current. The sizing reads the tables at the spec's corners on the design
  value of IVR and does not see the −25 % to +33 % that the bias cell's resistor corner adds.
  No diode on this current fits both swapped crossings, so the fix lies in the current or in the
  range: a current that does not follow the rppd, a diode with a resistor matched to the bias
  resistor, or leakage and injection sized down to 1.14 V.
- The kick bench feeds the diodes from ideal sources at the `[bias]` values, because the bias
  cell would take each run from about 4 s to 21 s. `vcm_dc` holds the levels on the bias cell.
- At ff_cold VCMR's lowest value at the end of phase A under the 1 µs lag is 1.2035 V, 3.5 mV
  above the 1.2 V edge. On the bias cell VCMR at ff_cold is 1.2210 V, 1.1 mV lower than on the
  ideal source.
- int2's switches s2_ref, s2_cm, d2_ref and d2_cm tie plates of C_s2 and C_dac2 to VCMX, so
  VCMX is charged by switches after all. C_dac2 (0.1465 pF) swings from VDD or VSS to VCMX at
  each AD↑, up to 0.33 pC at ff_cold (3.6 V to 1.36 V). No bench here applies that charge.
