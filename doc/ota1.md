# ota1, the first integrator's OTA

ota1 is a current-mirror OTA with an NMOS input pair and a single-ended output. Extra PMOS
current sources I_L at the mirror inputs carry the fraction α of each input device's current,
so the diode-connected mirror devices carry only (1 − α) of it. Their transconductance falls
with their current, and the first stage gains gm1/gm3 instead of about 1 (after Yao, Steyaert
and Sansen, as the Kämäräinen paper uses in the section on its operational amplifiers). The
mirror ratio B sets the output current. ota2 comes from the same generator with its own targets
in the [ota2] section of specs/cdc.toml.

| Port | Function |
|---|---|
| INP, INN | non-inverting and inverting inputs |
| OUT | output |
| IBN | diode-connected NMOS bias device, fed ibn_ua from the bias generator |
| IBP | diode-connected PMOS bias device, fed ibp_ua to the bias generator |
| VDD, VSS | supply |

## Sizing

`make size` (`skold size`) sizes every device from the tt gm/ID tables: the gm/ID and length of
each role come from the spec, the width from the table at the role's current. The tail and the
I_L sources are whole numbers of bias units, so their currents follow ibn_ua and ibp_ua exactly.
build/sizing.json holds every value with the reason that chose it. The figures below come from
that run with the default spec (tail 6 µA, α = 0.8, B = 2, ibn 1.0 µA, ibp 1.2 µA, common mode
1.5 V).

| Device | Type | W (µm) | L (µm) | Fingers | Current (µA) | gm/ID (1/V) |
|---|---|---:|---:|---:|---:|---:|
| M1, M2 | nmos | 12.72 | 2 | 4 | 3.0 | 15 |
| M3, M4 | pmos | 2.74 | 2 | 2 | 0.6 | 10 |
| M5, M6 | pmos | 5.48 | 2 | 4 | 1.2 | 10 |
| ML3, ML4 | pmos | 5.08 | 3 | 2 | 2.4 | 6 |
| MBP | pmos | 2.54 | 3 | 1 | 1.2 | 6 |
| M7, M8 | nmos | 2.84 | 3 | 2 | 1.2 | 10 |
| M0 | nmos | 10.92 | 4 | 6 | 6.0 | 8 |
| MBN | nmos | 1.82 | 4 | 1 | 1.0 | 8 |

The supply current is 10.6 µA with both bias legs. The predicted gain,
A = gm1·gm6 / (gm3 + gds1 + gds3 + gdsL) / (gds6 + gds8) with each device looked up at its own
bias, is 66.1 dB at tt, 65.9 dB at ss_hot and 66.1 dB at ff_cold, against the 63 dB that the
spec asks of the sizing.

`make check-ota` holds the sized OTA in unity feedback at each corner and compares gm, gds and
Cgg of every device with the prediction. Every figure of ota1 and ota2 agrees within 10 %. The
page written by that check lists every figure.

## Layout

The input pair is interdigitated in common centroid (ABBA) between two dummies that are held
off, with their outer diffusion on VSS. The mirrors M7 and M8, M3 and M6, M4 and M5, and the I_L
sources share their diffusions in common centroid where their finger counts allow. NMOS devices
sit in one row and PMOS devices in an n-well above, all inside a substrate ring. The cell is
clean in the kit's DRC and matches its schematic in LVS through `signoff run`.

Each device is drawn by the same rules as the kit's nmosHV and pmosHV PCells, which `make peer`
compares layer by layer. Its gate contacts belong to the routing: every gate finger is carried
past its end cap to one contact, and a Metal1 reach joins that contact to the gate's track.

## Gain, bandwidth and phase margin

The `ota_gain` bench holds ota1 open loop with a DC feedback path (1 GH from OUT to INN, INN on
1 F to ground), INP at 1.5 V and a 4 pF load. These figures come from `signoff sim
signoff/cdc.toml ota_gain --corner CORNER`, with `--schematic` for the schematic rows.

| Corner | Netlist | DC gain (dB) | UGBW (MHz) | Phase margin (°) |
|---|---|---:|---:|---:|
| tt | schematic | 66.23 | 3.43 | 74.5 |
| ss_hot | schematic | 66.08 | 2.98 | 74.9 |
| ff_cold | schematic | 66.19 | 3.99 | 74.2 |
| tt | extracted | 66.23 | 3.04 | 56.7 |
| ss_hot | extracted | 66.08 | 2.64 | 56.9 |
| ff_cold | extracted | 66.19 | 3.54 | 56.9 |

The locked row ota_gain (at least 60 dB at every corner) is met on the extracted netlist. The
gain from the tables is within 0.2 dB of the bench at every corner.

Extraction takes 18° of phase margin and about 11 % of the unity-gain bandwidth. The wiring of
the long single-row cell adds tens of femtofarads to the mirror nodes N3, N4 and N5, which lowers
the mirror poles. In the integrator the feedback factor is below 1, so the loop's margin is
higher than this open-loop figure, but a shorter layout would recover most of it.

## Planted fault

The `ota_input_min_l` fault draws ota1's input pair at the kit's least length of 0.45 µm with
W/L kept. The extracted OTA then gains 66.60, 66.08 and 67.38 dB at tt, ss_hot and ff_cold, so
the gain row does not catch it. The input pair drains into the low-impedance diode nodes, and the
gain is set by the output branch, as the design review of the plan foresaw in finding 7. The
fault stays in and stands on the pending list as a listed miss. α was chosen for gain, power and
the mirror pole, not to catch it.
