# edrv

edrv drives the two outer electrodes DP and DN of the sensor rail to rail and makes the gate
signals of dac2. It is static 3.3 V CMOS logic drawn with sg13_hv devices in one two-row cell,
with the gates of clkgen's generator (src/layout/logic.rs).

## Operation

DP rests at VSS and DN at VDD. At BD's rise the bit Y picks the electrode that steps: with Y low
DP rises, and with Y high DN falls. The electrode that stepped returns to rest at AD's rise, when
the tswitch ties DMID to VCMR. A NOR latch holds the step from BD's rise to AD's rise, so the
electrode stays where it is through the gap between BD's fall and AD's rise. Y changes only at
STB's rise, which comes after AD has fallen and before BD rises, so no electrode moves when Y
changes.

The gate of DP's inverter is a NAND of the latch and NOT Y, and the gate of DN's inverter is a NOR
of the latch's complement and NOT Y. Each edge of either electrode passes through the same
number of gates, and the two electrode inverters are alike, so the electrodes move with little
skew. The dac2 gates are combinational: UPB = NOT(BD AND Y) turns on d2_hi, and
DOWN = BD AND NOT Y turns on d2_lo. They are never active together, because Y is stable while BD
is high.

## Ports

| Port | Direction | Function |
|---|---|---|
| Y | input | the comparator's bit, high for y = +1 |
| AD | input | A delayed, from clkgen; its rise returns the electrode |
| BD | input | B delayed, from clkgen; its rise steps the electrode |
| DP | output | outer electrode P, rests at VSS, high from BD's rise to AD's rise when Y is low |
| DN | output | outer electrode N, rests at VDD, low from BD's rise to AD's rise when Y is high |
| UPB | output | gate of dac2's PMOS d2_hi, NOT(BD AND Y) |
| DOWN | output | gate of dac2's NMOS d2_lo, BD AND NOT Y |
| VDD, VSS | supply | 3.3 V and ground; the substrate ring is on VSS and the n-well on VDD |

## Sizing

`skold size` sizes the cell from the `[edrv]` section of the spec and writes every size with its
reason into build/sizing.json.

| Key | Value | Use |
|---|---|---|
| `electrode_pf` | 1.5 | largest sensor capacitance on DP or DN |
| `parasitic_pf` | 0.5 | parasitic capacitance of each electrode line |
| `margin` | 2 | factor between the window and the settling time |

An electrode steps at BD's rise and must settle to `[switching] settle_uv` (1 µV) of its rail
before B ends. The window is half a cycle less the non-overlap and the longest B to BD delay of
clkgen's sizing, 3774 ns, and the settling must fit in half of it. The settling time of each
device is the slew from one rail to 0.05 V of the other through the table's drain current at
VGS = VDD, then a resistor of the table's conductance at 0.05 V down to 1 µV. The load is 2 pF and
the device's own drain, taken equal to its gate capacitance.

| Part | Rule | Result |
|---|---|---|
| electrode inverters | the least widths that settle within 1887 ns at every corner, then the weaker widened to the stronger's current at tt (VGS = VDD, VDS = VDD/2) so that DP and DN move alike | N 0.30/0.45 µm, P 0.69/0.40 µm |
| predicted settling | slowest device at each corner | 206 ns at tt, 317 ns at ss_hot, 135 ns at ff_cold |
| UPB, DOWN | clkgen's edge rule into the dac2 gate, 50 fF of wiring and 40 fF of pin wiring, with the series pair doubled | NAND N 1.26 µm, P 1.63 µm; NOR N 0.63 µm, P 3.26 µm |

The least widths settle in 317 ns at ss_hot, so the window does not set the electrode inverters.
Their widths come from the kit's least NMOS and the matching of the two electrodes.

## Figures

The bench benches/edrv.sp drives AD, BD and Y from ideal sources and loads each electrode with
2 pF, and UPB and DOWN with their sized loads. Y is low in the first cycle, so DP steps and
returns, and high in the second, so DN steps and returns. A second instance has its ground at
VDD, so that every rail the electrodes settle to lies at 0 V of one instance, where the solver's
tolerance is 0.1 nV rather than a share of 3 V. The bench takes about 5 s a corner on one core.

| Figure | Definition |
|---|---|
| `settle_ns` | slowest of the four electrode moves, from the input edge at VDD/2 to 1 µV of the rail |
| `skew_ns` | larger of the differences between DP's and DN's delays, from BD's rise as they step and from AD's rise as they return, at VDD/2 |
| `delay_ns` | longer of DP's and DN's delays from BD's rise, printed for information |
| `logic` | 1 when DP, DN, UPB and DOWN hold their levels in the middle of each phase for both bits and the stepped electrode holds until AD rises |
| `idd_ua` | mean VDD current over two cycles, one electrode of 2 pF stepping in each |

The figures below come from `signoff run signoff/cdc.toml --only drc,lvs,pex,lef,rebuilt,spec,goals`
at commit 5fd004d (build/signoff/cdc/spec/values.csv).

| Figure | Bar | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| `settle_ns` | ≤ 1750 | 199.6 | 309.6 | 129.2 |
| `skew_ns` | ≤ 5 | 0.65 | 3.01 | 0.65 |
| `logic` | 1 | 1 | 1 | 1 |
| `idd_ua` | ≤ 1.2 | 0.90 | 0.82 | 0.99 |

Every figure holds at every corner and at the four crossings (studies/logic-crossings.md, and
`python3 studies/crossings.py clkgen edrv` at commit e4359de, which adds the swapped passives
with the figures of ss_hot and ff_cold). The
skew bar of 5 ns keeps the two bits' steps within 0.15 % of the 3.5 µs phase of each other, well
inside ota1's settling margin. Most of `idd_ua` is the charge of the stepping electrode,
2 pF × VDD × fs, which is 0.85 µA at tt and belongs to the architecture's sensor charging. The
cell's logic takes the rest, about 0.05 µA. The cell is drawn like clkgen, with trunks beside their nets and shared tracks, and is 23 by
16 µm (371 µm², edrv.area_um2).

The sizing predicts 317 ns for the slowest electrode at ss_hot, and the bench measures 310 ns from
BD's edge, which includes about 31 ns of gate delay, so the prediction errs on the slow side by
about 12 %.
