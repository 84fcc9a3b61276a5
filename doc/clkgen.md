# clkgen

clkgen makes the two non-overlapping phases A and B of the modulator from the clock CLK, their
delayed copies AD and BD for bottom-plate switching, the complement of each, and the comparator
strobe STB. It is static 3.3 V CMOS logic drawn with sg13_hv devices in one two-row cell, and its
gates come from the same generator as edrv's (src/layout/logic.rs).

## Operation

A is high while CLK is high and B while CLK is low, each shortened at its start by the other
family's delay and gap. Each phase is a NOR of the clock and a release signal from the other
family. The release falls a gap after the other family's delayed phase has fallen, so at every
change the order is A falls, AD falls, a gap with no phase high, B rises, BD rises (and the same
with A and B exchanged). AD follows A and BD follows B on both edges.

The delay and the gap come from delay elements. Each element is an inverter of long-channel
devices (L 8 µm) into a MOS capacitor, followed by a long-channel inverter that restores the edge
while drawing little current as the slow node passes mid-rail, and by an inverter at L 2 µm that
sharpens it. No element takes a bias current. The delay element of a family delays both edges.
The gap element follows the delayed phase, and only its fall, which releases the other family,
is timed.

STB is B gated by RST. While RST is high STB stays low, so the comparator's SR latch holds the
bit. Each output has its own inverter sized for the gates of the switches on that phase.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock at fs (128 kHz), 50 % duty, 3.3 V logic |
| RST | input | asserted high, holds STB low |
| A, AN | output | phase A and its complement (s_fb, s2_sum, d2_sum) |
| AD, ADN | output | A delayed on both edges, and its complement (tswitch, s2_cm, d2_cm) |
| B, BN | output | phase B and its complement (s_int, s2_ref, d2_ref) |
| BD, BDN | output | B delayed on both edges, and its complement (s2_in; edrv) |
| STB | output | comparator strobe, B while RST is low |
| VDD, VSS | supply | 3.3 V and ground; the substrate ring is on VSS and the n-well on VDD |

## Sizing

`skold size` sizes the cell from the `[clkgen]` section of the spec and writes every size with
its reason into build/sizing.json. The section's keys are listed below with the default spec's
values.

| Key | Value | Use |
|---|---|---|
| `delay_ns` | 30 | least A to AD and B to BD delay at every corner |
| `min_phase_ns` | 3500 | least time a phase stays high at every corner |
| `edge_ns` | 2 | 90 % to 10 % edge of every output at its load |
| `wiring_ff` | 50 | wiring from each pin to its switches |
| `pin_wiring_ff` | 40 | wiring inside the cell from each output inverter to its pin |
| `strobe_ff` | 20 | the comparator's strobe input |
| `delay_l_um` | 8 | length of the delay elements' devices, a length of the gm/ID tables |
| `margin` | 1.5 | factor on every delay and edge target |

The non-overlap target is `[switching] nonoverlap_ns` (20 ns). The sizing works from the gm/ID
tables in build/tables at tt, ss_hot and ff_cold, with the drain current read along each sweep
and the gate capacitance at its bias.

| Part | Rule | Result |
|---|---|---|
| delay stage and restoring inverter | the kit's least NMOS width at `delay_l_um`, and the PMOS of equal current at tt with VGS = VDD and VDS = VDD/2 | N 0.30/8 µm, P 1.09/8 µm |
| sharpening inverter | the same rule at L 2 µm | N 0.30/2 µm, P 1.05/2 µm |
| delay load | the least MOS load with which the sharpening inverter switches no sooner than 1.5 × 30 ns after the element's input on both edges at every corner. The slow node, the restoring and the sharpening outputs are run forward in time together from the tables. | 12.12/8 µm in 2 fingers |
| gap load | the same on the fall alone, against 1.5 × 20 ns | 6.69/8 µm |
| phase | half a cycle less the longest delay and gap must leave `min_phase_ns` at every corner | 3723 ns predicted at ss_hot |
| output inverters | the least inverter whose 10 % to 90 % edges into the switches' gates, the wiring, the pin wiring and its own drain (taken equal to its gate) stay within 2/1.5 ns at every corner | N 0.63 to 0.78 µm, P 1.63 to 1.99 µm |
| predrivers | the least inverter with the same edges into the output inverter's gates and the pin wiring | N 0.30 to 0.33 µm, P 0.81 µm |

The switches' gate load of each phase is the largest gate capacitance of each device over VGS
from 0 to VDD. For a tgate, the phase drives the NMOS and the PMOS dummy and its complement drives
the PMOS and the NMOS dummy. For the tswitch, AD drives MN1, MN2 and MP3 and ADN drives MND.

The predicted delays count the delay element alone. The bench's delays are longer, because the
predrivers, the output inverters and the extracted wiring add to them, so the least delays come
out with more margin than 1.5 and the phase widths with less than predicted. The sizing predicts
45.0 ns of delay and 30.0 ns of gap at ff_cold, and the bench measures 62.5 ns and 47.5 ns.

## Layout

The cell is one two-row plan of the shared placer, drawn with `place::draw_local`: each net's
Metal3 trunk stands in a free column near the middle of its tracks, and nets whose tracks and
columns lie apart share a channel track. The cell is 184 by 27 µm (4939 µm², clkgen.area_um2)
with 0.70 pF of extracted wiring (clkgen.wiring_fF). Drawn with a track a net and the trunks at
the right edge, as the other cells are, it was 178 by 74 µm with 0.83 pF.

## Figures

The bench benches/clkgen.sp runs the extracted cell with each output loaded by its sized load
(build/benches/logic_loads.inc, written by `skold build`). CLK rises at 0.5 and 1.5 periods and
falls at 1 period, and RST is released at 0.6 periods. The bench takes about 11 s a corner on one
core. Every edge is read at VDD/2.

| Figure | Definition |
|---|---|
| `nonoverlap_ns` | least, over the two changes, of the first rise of one family less the last fall of the other |
| `order` | 1 when A, AD, B and BD fall and rise in order at both changes, STB rises after AD falls and before BD rises, and STB falls before A rises |
| `delay_ns` | least of AD less A and BD less B over both edges |
| `phase_ns` | least time that A, AD, B or BD stays high |
| `ad_fall_ns` | AD's fall from 90 % to 10 % of VDD |
| `rst_hold` | 1 when STB stays below 10 % of VDD through the B phase while RST is high |
| `edge_ns` | slowest 90 % to 10 % or 10 % to 90 % edge of A, AD, B and BD, printed for information |
| `idd_ua` | mean VDD current over one cycle that holds both changes |

The figures below come from `signoff run signoff/cdc.toml --only drc,lvs,pex,lef,rebuilt,spec,goals`
at commit 5fd004d (build/signoff/cdc/spec/values.csv).

| Figure | Bar | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| `nonoverlap_ns` | ≥ 20 | 73.1 | 105.7 | 47.5 |
| `order` | 1 | 1 | 1 | 1 |
| `delay_ns` | ≥ 30 | 87.5 | 119.9 | 62.5 |
| `phase_ns` | ≥ 3500 | 3707 | 3618 | 3777 |
| `ad_fall_ns` | ≤ 2 | 0.98 | 1.33 | 0.71 |
| `rst_hold` | 1 | 1 | 1 | 1 |
| `idd_ua` | ≤ 1.0 | 1.69 | 1.46 | 1.95 |

Every figure but `idd_ua` holds at every corner and at the four crossings, which
`python3 studies/logic_crossings.py` runs on the extracted netlist (studies/logic-crossings.md). The
project's runner, `python3 studies/crossings.py clkgen edrv` (`make crossings`), gave the same
figures at commit e4359de, and at ss_hot with bcs passives and ff_cold with wcs the figures of
ss_hot and ff_cold, because the cell holds no rppd or MIM device.
The least phase is 3618 ns at ss_hot, the least gap 47.5 ns at ff_cold and the least delay
62.5 ns at ff_cold. AD's slowest fall is 1.33 ns at ss_hot. The tswitch's turn-off charge with
AD and ADN replayed from this cell stays within ±0.0181 %FS at every corner and VCMR
(studies/clkgen-tswitch-inj.md).

The supply current misses the 1 µA that the architecture allots to clock, logic and drivers.
One cycle charges about 0.54 pF of output load, 1.26 pF of MOS delay and gap load, 0.70 pF of
extracted wiring and about 0.5 pF of gates, which at 3.3 V and 128 kHz accounts for about
1.3 µA of the 1.69 µA at tt. The rest is the current through the inverters that see the slow
nodes. Delay stages of two long devices in series would halve the MOS loads and save about
0.27 µA, which still leaves the cell above its share.

A variant without gap elements was drawn and run at commit 9414539, in which a skewed inverter
on the delay element's slow node released the other family. It drew 1.34 to 1.83 µA with a
track a net, but its gap followed the NMOS threshold and fell to 15.4 ns at ss, −40 °C and
3.0 V, so the gap elements were kept.

## Hand calculation

AD's fall at ss_hot (3.0 V, 85 °C) is worked here from the ss_hot table of sg13_hv_nmos at L 0.45 µm,
VGS 3.0 V and VSB 0, one finger of 1 µm. The load is the sizing's 60.0 fF, the 40 fF of pin wiring
and the inverter's own drain, taken equal to its gates (0.7 µm × 2.17 fF/µm + 0.25 fF for the
NMOS and 1.8 µm × 1.96 fF/µm for the PMOS), 105 fF in all. The table gives 364.9, 359.7, 352.6,
341.6 and 322.1 µA/µm at VDS 2.9, 2.5, 2.1, 1.7 and 1.3 V, so from 2.7 V to 1.3 V the 0.7 µm NMOS
carries about 243 µA and takes 105 fF × 1.4 V / 243 µA = 0.61 ns. From 1.3 V to 0.3 V the
trapezoid rule over 1/I at 1.3, 0.9, 0.65, 0.45 and 0.3 V (322, 283, 239, 186 and 133 µA/µm) gives
an integral of dV/I of 4.22 × 10⁻³ V per µA/µm, or 105 fF × 4.22 mV / (0.7 µm × 1 µA/µm) = 0.63 ns. The fall by hand is 1.24 ns, against 1.235 ns
in the sizing and 1.33 ns in the extracted bench at ss_hot. The bench is slower because the
inverter's input is not a step and its drain and wiring are extracted rather than estimated.
