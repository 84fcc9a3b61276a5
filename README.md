# skold

skold sizes and draws a switched-capacitor capacitance-to-digital front end on IHP SG13G2 with
the 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos, cap_cmim, rppd). You give it a typed spec, and it
writes a SPICE netlist, a GDS and a LEF of every cell. The proving block is `cdc`, a
charge-balanced second-order discrete-time delta-sigma modulator for a differential capacitive
MEMS sensor with a common middle electrode. Its specification is locked in
signoff/cdc.limits.toml.

## Commands

On a fresh machine these two commands do all the set-up that they need:

| Command | What it does |
|---|---|
| `make` | builds skold, writes every view of the default spec (specs/cdc.toml) into build/ and sweeps the gm/ID tables into build/tables/ |
| `make test` | runs `make`, the cargo tests and pytest, the table agreement check, the OTA check, the guard-ring check and the peer comparison, then `signoff run signoff/cdc.toml` whole, and prints the open items of signoff/pending |

`make test` fails when signoff fails. Only a last line of `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is on signoff/pending, which CI prints.

signoff compares the committed netlists and the three generated pages in doc/ (gmid-tables.md,
ota-op.md, peer-pcells.md) with the ones just built. After a change that moves them, run
`make netlists` or `make reports` and commit the result. `skold build` and `skold check-ota`
refuse a sizing made from another spec, so run `make size` after you change the spec.

Other targets:

| Target | Use |
|---|---|
| `make gds` | the views again, for the layout faults |
| `make tables` | sweeps sg13_hv_nmos and sg13_hv_pmos in ngspice at every corner of the spec, and their off-state leakage at ff and 85 °C, into build/tables/ (about 75 s on two cores, 430 MB) |
| `make check-op` | predicts gm, gds and Cgg of the bias points in tests/cases/op_points.toml from the tables and compares them with ngspice .op at every corner, in build/doc/gmid-tables.md |
| `make size` | sizes ota1 and ota2 at tt from the tables and predicts them at the spec's corners, then the capacitors of int1 and int2 from the OTAs' output ranges and the loop's swing, into build/sizing.json with the digest of the spec they came from, every value with its reason |
| `make check-ota` | holds every OTA of the spec at its quiescent point at the spec's corners and compares every device's gm, gds and Cgg with the sizing, in build/doc/ota-op.md. It fails when an OTA, a device or a corner is missing, on an unlisted miss, and on a pending row that names a device or a cell outside the run. |
| `make guard-ring` | checks that an unbroken substrate ring encloses every device of the tswitch in build/gds/tswitch.gds |
| `make peer` | draws five sizes of each device with skold and with the kit's KLayout PCells and compares their layer areas in build/doc/peer-pcells.md. It fails on a rule that skold's drawing breaks, a vertex off the grid, a differing layer without its `skold:miss:peer_KIND_LAYER` row in signoff/pending, or a row with nothing under it. |
| `make netlists` | copies build/netlists/ over the committed netlists/ after you change the spec or a generator |
| `make reports` | runs check-op, check-ota and peer and copies their pages from build/doc/ over the committed ones in doc/ |
| `make clean` | removes build/ and target/ |

## Tools it needs

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: the kit's DRC, LVS with Magic and Netgen, extraction, the specification table, the lock and the planted faults. It is not part of this repository. |
| Rust and cargo | skold itself, with the crates gds21 (GDS), lef21 (LEF), serde, toml and chrono |
| Python with KLayout's module | the layout checks in checks/, from $PYTHON_EXE, in a virtual environment in build/venv with pytest |
| ngspice, Magic, Netgen, KLayout | called by signoff |
| IHP SG13G2 PDK | under $PDK_ROOT (default /opt/pdk) |

.ci/run installs what is missing from Debian's packages, keeps CARGO_HOME in build/cargo, runs
with an empty HOME and calls `make test`.

## The spec

A spec is a TOML file with these keys. An unknown key, a size that is not positive, not on the
5 nm grid or outside the kit's limits, a corner that the locked limits do not have, a corner
list without tt, or an unknown process gives one error line and a non-zero exit, and nothing is
written. So does an OTA section whose `vcm` lies outside the least supply of the spec's
corners, whose role lengths lie off the grid or outside the kit or the gm/ID tables (0.45 um for
nmos or 0.40 um for pmos, to 8 um), whose `tail_ua / ibn_ua` or `alpha * tail_ua / 2 / ibp_ua` is
not a whole number of at least 1, or whose `min_gain_db` lies above what the tables can give.

| Key | Meaning |
|---|---|
| `process` | `sg13g2_hv`, the 3.3 V devices of IHP SG13G2 |
| `corners` | corner names from signoff/cdc.limits.toml, tt among them. `skold tables`, `skold size` and `skold check-ota` run at these corners. |
| `tgate.nmos`, `tgate.pmos` | sizes of the transmission gate's switches |
| `tswitch.series` | size of MN1 and MN2, the series switches of the T-switch |
| `tswitch.pullup` | size of MP3, which holds the T node at VDD |
| `mimarray.unit` | `{ w_um, l_um }` of one MIM unit, at least 1.64 um a side (MIM.a, TM1.a) |
| `rbias` | `w_um`, `l_um` and `segments` of the folded rppd bias resistor (Rppd.a and Rppd.e set the least 0.5 um) |
| `ota1`, `ota2` | tail current, α, mirror ratio, the two bias currents, common-mode level, least gain, and gm/ID with length for each role (input, mirror, source, sink, tail). `min_gain_db` may not exceed gm/ID(input) / ((1 − α)(gds/ID of sg13_hv_pmos at the mirror length + gds/ID of sg13_hv_nmos at the sink length)), with the least gds/ID of the tables at each length, which skold keeps in its pdk module. |

A size is `{ w_um, l_um, fingers }`, with W the total over all fingers (fingers default to 1).
Half-size dummies take half the finger width, so a switch with a dummy needs at least twice the
kit's least width of 0.30 um. The kit's least lengths are 0.45 um (sg13_hv_nmos) and 0.40 um
(sg13_hv_pmos).

You can also run the binary directly:

    target/release/skold build --spec specs/cdc.toml --out build
    target/release/skold check --spec my.toml
    target/release/skold device nmos --w 2 --l 0.45 --fingers 2 --out nmos.gds
    target/release/skold tables --spec specs/cdc.toml --jobs 2
    target/release/skold size --jobs 2
    target/release/skold swing
    target/release/skold check-ota --jobs 2
    target/release/skold check-op
    target/release/skold rules

`skold rules` prints the kit's drawn rules that skold draws to, one a line (`TGO.a 270 nm`). The
peer comparison reads its rule values from it.

skold runs every ngspice deck in a folder of its own under build/runs/, one thread a run, with
as many runs at once as there are cores unless you give `--jobs`. Each deck's `.control` block
gets `option itl1=100 itl2=50 itl4=10` and `stop after 1000001`, so every analysis ends by
count. A run fails, naming its deck and log, on an ngspice error, an analysis past 1 000 000
points, a missing output or a line it cannot read. A run that has not ended after 600 s is taken
as hung: its whole process group is killed and the run fails.

## Capacitors

`skold size` sets the loop coefficients and the capacitors of int1 and int2 after it has sized
the OTAs. It sweeps each OTA open loop at every corner of the spec and takes its linear output
range as the outputs over which the incremental gain stays at or above `ota1_linear_gain_db`
(60 dB, row 4's limit) or `ota2_linear_gain_db` (40 dB). It then runs the ideal loop from zero
states at 21 DC inputs over x = ±0.5 (2¹⁴ cycles each) and at full-scale sines at the band edge
and a quarter of it (2¹⁵ cycles each), and takes the largest |u1|/a1 and |u2|/(a1·c2).

| Value | Rule |
|---|---|
| a1 | v1 = a1·swing1·VDD/2 uses at most `swing_fraction` (60 %) of ota1's room on the tighter side of its common mode, at the corner where that room is least against VDD |
| C_cds | the largest that keeps the reset noise kT·(ΣC + C_p,mid + C_cds) within 15 % of the noise power at the noisiest corner |
| C_int1 | ΣC·g/a1, with g = C_cds/(ΣC + C_p,mid + C_cds) the share of DMID's charge that reaches the summing node while DMID floats |
| c2, C_int2 | v2 = a1·c2·swing2·VDD/2 uses at most 60 % of ota2's room; C_int2 = C_s2/c2 |
| C_s2 | two kT/C samples of int2, shaped once by the loop, within 10 % of the noise power, and at least 0.5 pF |
| C_dac2 | 2·d2·C_int2, so that d2 = a1·c2 |

Every value goes into build/sizing.json with its reason, next to the ranges it came from. The
noise power is (FS²/2)·10^(−DR/10) with the spec's `dr_target_db` of 90 dB, 1.25·10⁻¹⁰ in x².

## gm/ID tables

Each corner has build/tables/CORNER/DEVICE.csv with one row a bias point:

| Column | Unit | Meaning |
|---|---|---|
| w_finger_um, l_um | um | finger width (1, 2 or 5) and length (least, 0.6, 0.8, 1, 1.5, 2, 3, 5, 8) |
| vsb, vds, vgs | V | magnitudes; VGS in 10 mV steps from 0 to 3.3 V |
| id_per_um | A/um | drain current per um of width |
| gm_id, gds_id | 1/V | gm and gds over the drain current |
| cgg_per_um, cgs_per_um, cgd_per_um | F/um | capacitance per um of finger, the model's intrinsic value plus its overlap |
| vt | V | threshold |
| ft | Hz | gm over 2π Cgg of one finger |
| cgg_fixed, cgs_fixed, cgd_fixed | F | part of the overlap that a device has once, whatever its finger count |

The model's overlap capacitance of an ng-finger device is a + b·ng rather than ng times that of
one finger, so the sweep holds a one-finger and a two-finger device at each point, and a device
of ng fingers has Cgg = cgg_per_um·W + cgg_fixed. build/tables/leakage/DEVICE.csv holds the
off-state drain current per um at ff and 85 °C, gate, source and body at 0 V, for drops of
0.1 V to 3.6 V.

A lookup interpolates at a given gm/ID and never extrapolates. Between sweeps it blends finger
width in 1/W, takes a cubic in log L through the four nearest lengths, and takes a cubic in
sqrt(p + VSB) through the four body biases, with p fitted to the vt column of each width, length
and VDS, so that VGS follows the body effect. Each sweep deck holds four body biases, because
ngspice drops a `save` of more than about 1000 vectors without a message.

## Cells

Each transistor cell and the resistor sit in their own substrate ring tied to VSS. PMOS devices
share one n-well, tied to VDD. Every port is labelled on metal in the top cell.

Every MOS and MIM device is drawn with the layers of the kit's SG13_dev PCell of its size (nmosHV,
pmosHV, cmim), except where that PCell breaks M1.d (Metal1 strips of fingers under 0.5625 um) or
TM1.a (the TopMetal1 plate of a MIM side under 2.40 um, which holds one Vmim). Gate contacts and
via landings belong to the cell's routing, drawn beside each device by the placer.

| Cell | Ports | Devices |
|---|---|---|
| `tgate` | A, B, EN, ENB, VDD, VSS | MN and MP between A and B, on while EN is high, with half-size dummies MND and MPD on B in antiphase |
| `tswitch` | DMID, VCMR, A, AB, VDD, VSS | MN1 and MN2 in series from DMID to VCMR, on while A is high; MP3 pulls their middle node T to VDD while A is low; MND is the half-size dummy on DMID, driven by AB |
| `mimarray` | TOP, BA, BB, DUM | two matched cap_cmim pairs placed A B over B A under one TopMetal1 plate (TOP), with bottom plates BA and BB, inside a ring of twelve dummy units whose bottom plates form DUM |
| `rbias` | PLUS, MINUS, VSS | rppd segments in series, folded side by side and joined in Metal1, in a substrate ring |
| `ota1`, `ota2` | INP, INN, OUT, IBN, IBP, VDD, VSS | current-mirror OTA with I_L sources at the mirror inputs, sized by gm/ID (see the ota1 document) |

The sizes in specs/cdc.toml are provisional until the switch sizing of build step 5.

## Repository

| Path | Content |
|---|---|
| src/ | skold: `spec`, `pdk`, `netlist`, `layout` (`geom`, `mos`, `mim`, `rppd`, `ring`, `place`, one module a cell), `views` (`gds`, `lef`), `cli` |
| specs/cdc.toml | the default spec, also compiled into skold |
| netlists/ | generated schematic netlists, committed and compared with the built ones by signoff |
| signoff/ | cdc.toml, the locked cdc.limits.toml and pending |
| checks/ | the project's own layout checks in KLayout Python, with their pytest cases |
| tests/ | cargo tests, tests/cases/ (specs that the tests feed to skold) and tests/faults/ (planted test bugs that signoff applies to a copy) |
| doc/ | the project's design review and the ota1 document, and the pages of the peer comparison, the gm/ID check and the OTA check, which `make reports` copies from build/doc/ |
| benches/ | signoff benches (ota_gain) |
| studies/ | decks and scripts of studies outside CI, each with its report |
| runs/ | CI time record |
