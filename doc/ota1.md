# ota1, the first integrator's OTA

ota1 is a current-mirror OTA with an NMOS input pair and a single-ended output. Extra PMOS
current sources I_L at the mirror inputs carry the fraction α of each input device's current,
so the diode-connected mirror devices carry only (1 − α) of it. Their transconductance falls
with their current, and the first stage gains gm1/gm3 instead of about 1 (after Yao, Steyaert
and Sansen, as the Kämäräinen paper uses in the section on its operational amplifiers). The
mirror ratio B sets the output current. ota2 comes from the same generator with its own targets
in the [ota2] section of specs/cdc.toml. In int2's phase B, where OUT2 carries only C_int2 and
the comparator, ota2 as drawn has no phase margin and oscillates. A loop-gain run outside the
project's benches found this, and no bench of the project's measures ota2 in that network yet.
int2 must add load or compensation on OUT2.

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
that run with the default spec (tail 6 µA, α = 0.75, B = 1, ibn 2.0 µA, ibp 2.25 µA, common mode
1.5 V). α was 0.8 with ibp 1.2 µA until the bias cell's mismatch study (see the bias page). The
wiring figures of the layout and most figures of the section on ota1 in int1 come from that
earlier sizing, as that section says.

| Device | Type | W (µm) | L (µm) | Fingers | Current (µA) | gm/ID (1/V) |
|---|---|---:|---:|---:|---:|---:|
| M1, M2 | nmos | 17.00 | 1.2 | 4 | 3.0 | 20 |
| M3, M4 | pmos | 3.46 | 2 | 2 | 0.75 | 10 |
| M5, M6 | pmos | 3.46 | 2 | 2 | 0.75 | 10 |
| ML3, ML4 | pmos | 1.98 | 3 | 1 | 2.25 | 4 |
| MBP | pmos | 1.98 | 3 | 1 | 2.25 | 4 |
| M7, M8 | nmos | 4.64 | 3 | 2 | 0.75 | 14 |
| M0 | nmos | 4.92 | 2 | 3 | 6.0 | 8 |
| MBN | nmos | 1.64 | 2 | 1 | 2.0 | 8 |

The sizing is set by the noise that ota1 leaves on int1's summing node, which must stay within
40 % of the noise budget (see below). That noise is about kT/C of the integrator's capacitors
times B and the OTA's excess noise factor, its whole noise over that of its input pair. The
mirrors are therefore one to one: B scales the transconductance and with it the noise
bandwidth, while the noise referred to the input stays the same. The I_L sources run at gm/ID 4
and the input pair at gm/ID 20, so the sources add less noise current per microampere and the
pair more transconductance. ibn_ua is 2 µA, so that the tail is three bias units and less of
the bias diode's noise reaches it.

The lengths are kept short, because each net's routing track runs to a trunk at the right edge
of the cell. In the extracted cell the tracks add 44, 51 and 37 fF to the mirror nodes N3, N4 and
N5, against 34, 34 and 58 fF of gate capacitance of the mirror pairs on them at tt. A longer
cell lowers the mirror poles and with them the loop margin in int1.

The supply current is 11.75 µA with both bias legs. The predicted gain,
A = gm1·gm6 / (gm3 + gds1 + gds3 + gdsL) / (gds6 + gds8) with each device looked up at its own
bias, is 65.6 dB at tt, 65.4 dB at ss_hot and 65.6 dB at ff_cold, against the 63 dB that the
spec asks of the sizing.

`make check-ota` holds the sized OTA in unity feedback at each corner and compares gm, gds and
Cgg of every device with the prediction. Every figure of ota1 and ota2 agrees within 10 %, and
ota1 draws 11.68 µA at tt. The page written by that check lists every figure.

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
signoff/cdc.toml ota_gain --corner CORNER` at commit 39ebe73, with `--schematic` for the
schematic rows.

| Corner | Netlist | DC gain (dB) | UGBW (MHz) | Phase margin (°) |
|---|---|---:|---:|---:|
| tt | schematic | 65.75 | 2.29 | 81.0 |
| ss_hot | schematic | 65.62 | 1.95 | 81.4 |
| ff_cold | schematic | 65.71 | 2.74 | 80.5 |
| tt | extracted | 65.75 | 2.22 | 73.2 |
| ss_hot | extracted | 65.62 | 1.90 | 73.6 |
| ff_cold | extracted | 65.71 | 2.66 | 72.7 |

The locked row ota_gain (at least 60 dB at every corner) is met on the extracted netlist. The
gain from the tables is within 0.3 dB of the bench at every corner. Extraction takes about 8° of
phase margin at this load, through the wiring on the mirror nodes.

## ota1 in int1

The `int1_loops` bench (benches/int1_loops.py, a signoff command bench) places the extracted
ota1 in the two networks that int1 gives it and reports its loop margin and the noise it leaves
on the summing node S. The capacitors come from build/sizing.json, and the switches are the
tgate and tswitch netlists of netlists/. VCMX and VCMR are both held at ota1's common mode
(1.5 V) by ideal sources, and the sensor stands at rest, as 2·C0 from DMID to ground.

| Phase | Network |
|---|---|
| A | ota1 in unity gain through s_fb onto S. C_cds runs from S to DMID, and DMID carries the sensor and C_p,mid to ground and the tswitch, on, to VCMR. P floats, so C_int1 hangs on S with its far plate open. The left plate of C_s2 is held at VCMX. |
| B | Feedback from OUT through s_int and C_int1 to S. s_fb and the tswitch are off, so C_cds reaches ground only through the floating DMID. OUT carries C_s2 through its two switches to VCMX. A 1 GH choke from OUT to S sets the operating point and is open from about 10 Hz up. |

The loop is broken between S and INN. Two AC runs inject a voltage in series with INN and then a
current into S, and the loop gain follows from both by Middlebrook's double injection, so that
neither the loading of the gate on S nor that of S on the gate is lost. The margin is the least
over every crossing of unity. In the same networks, `.noise` gives the noise on the sampled node,
S against DMID at the end of phase A and S at the end of phase B, integrated from fs/2 to 1 GHz,
since correlated double sampling takes out what lies well below the clock. ota1's part is the
sum over its own devices. Referred to x with (ΣC + C_p,mid)/((VDD/2)·ΣC) per volt and divided by
the OSR of 256, both samples give ota1's share of P_n = 1.25·10⁻¹⁰. The bench also prints ota1's
input-referred noise density at 1 MHz, taken from ota1 alone in unity gain.

Three stretch rows of signoff/cdc.toml print the margins and the share, and goals hold both
margins to at least 60° at their worst corner. The goal on the share (at most 40 %) sits on the
row noise_ota_share of the int1_noise bench, which the noise page describes.

On the current sizing (α = 0.75, C_cds 4.74 pF, C_int1 7.40 pF and C_s2 0.50 pF), the `signoff
run signoff/cdc.toml` of `.ci/run` at commit 87daafa gives the extracted ota1 margins of 91.5,
88.5 and 87.4° in phase A and 67.5, 68.1 and 66.9° in phase B at tt, ss_hot and ff_cold. Its
share of P_n is 27.6, 39.1 and 18.3 % from this bench, against 27.9, 39.9 and 18.5 % from
int1_noise, so every goal is met.

The table and the paragraph below it are from the earlier sizing at α = 0.8, with C_cds 4.74 pF,
C_int1 6.69 pF and C_s2 0.50 pF. They come from `signoff sim signoff/cdc.toml int1_loops
--corner CORNER` at commit 4a743ff (with `--schematic` for the schematic rows).

| Corner | Netlist | v_n at 1 MHz (nV/√Hz) | Margin A (°) | f_u A (MHz) | Margin B (°) | f_u B (MHz) | ota1 in A (µV rms) | ota1 in B (µV rms) | Share of P_n |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | schematic | 26.5 | 99.6 | 2.85 | 77.3 | 3.05 | 39.3 | 60.3 | 23.8 % |
| ss_hot | schematic | 31.5 | 91.1 | 3.04 | 77.5 | 2.60 | 40.9 | 66.2 | 33.6 % |
| ff_cold | schematic | 21.3 | 99.0 | 2.75 | 76.8 | 3.66 | 36.0 | 53.1 | 15.9 % |
| tt | extracted | 26.5 | 89.0 | 2.63 | 65.7 | 2.86 | 40.1 | 62.7 | 25.5 % |
| ss_hot | extracted | 31.6 | 79.1 | 2.78 | 65.9 | 2.45 | 41.8 | 69.0 | 36.2 % |
| ff_cold | extracted | 21.3 | 89.2 | 2.61 | 65.2 | 3.43 | 36.7 | 55.2 | 17.0 % |

Every goal is met. The worst share is 36.2 % at ss_hot (4.5·10⁻¹¹ in x², in band), and the
least margin is 65.2° in phase B at ff_cold. Phase A's margin does not rest on s_fb: with s_fb
replaced by a short, it is 79.2° at ss_hot against 79.1°. The switches add a few microvolts to
each sample (72.0 µV rms in phase B at ss_hot, of which ota1 gives 69.0 µV). Of ota1's sampled
noise in phase B at ss_hot, the input pair gives 54 %, the I_L sources 12 %, the sinks M7 and M8
11 %, the mirror outputs M5 and M6 10 %, the diodes M3 and M4 7 % and the tail with both bias
diodes the last 6 %. The bench's log lists every device's part.

### Light load and settling

The study studies/ota1_int1.py (report in studies/ota1-int1.md) runs the extracted ota1 on a
bare capacitive load and in phase B in time. In unity gain with nothing on OUT but a capacitor,
the margin is 28.1°, 42.9°, 59.0°, 72.3° and 83.2° at 0.5, 1, 2, 4 and 11 pF at ss_hot, so ota1
still needs about 2 pF on a bare output for 60°. In phase B, after the largest electrode step
(1.5·C0 stepping by VDD), v1 settles to 10⁻⁵ of its 0.36 to 0.44 V step within 1.38 µs of the
edge at every corner, well inside the 3.89 µs of the phase.

## Planted fault

The `ota_input_min_l` fault draws ota1's input pair at the kit's least length of 0.45 µm with
W/L kept. In `signoff run signoff/cdc.toml` of `make test` at commit 39ebe73, the extracted OTA
then gains 65.62, 65.31 and 66.11 dB at tt, ss_hot and ff_cold against 65.75, 65.62 and 65.71 dB
as sized, so the gain row
does not catch it. The input pair drains into the low-impedance diode nodes, and the
gain is set by the output branch, as the design review of the plan foresaw in finding 7. The
fault stays in and stands on the pending list as a listed miss. α was chosen for gain, power and
the mirror pole, not to catch it.
