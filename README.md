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
| `make test` | runs `make`, the cargo tests and pytest (checks, post, benches and studies), the table agreement check, the OTA check, the switch check, the guard-ring check and the peer comparison, then `signoff run signoff/cdc.toml` whole, and prints the open items of signoff/pending |

`make test` fails when signoff fails. Only a last line of `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is on signoff/pending, which CI prints.

signoff compares the committed netlists and the five generated pages in doc/ (gmid-tables.md,
ota-op.md, peer-pcells.md, noise.md, switches.md) with the ones just built. After a change that moves them, run
`make netlists` or `make reports` and commit the result. `skold build` and `skold check-ota`
refuse a sizing made from another spec, so run `make size` after you change the spec.

Other targets:

| Target | Use |
|---|---|
| `make gds` | the views again, for the layout faults |
| `make tables` | sweeps sg13_hv_nmos and sg13_hv_pmos in ngspice at every corner of the spec, their off-state leakage at ff and 85 °C and their on-conductance at ss_hot, into build/tables/ (about 75 s on two cores, 430 MB) |
| `make check-op` | predicts gm, gds and Cgg of the bias points in tests/cases/op_points.toml from the tables and compares them with ngspice .op at every corner, in build/doc/gmid-tables.md |
| `make size` | sizes ota1 and ota2 at tt from the tables and predicts them at the spec's corners, then the capacitors of int1 and int2 from the OTAs' output ranges and the loop's swing, each capacitor's MIM array (unit, count and grid) from the kit's cap_cmim figures, every switch from the leakage and on tables, the bias cell from the tables and the kit's rppd figures, the vcm diodes and bypasses, clkgen's delay loads and drivers, edrv's electrode drivers, and the comparator from its offset bar, the kit's mismatch and its decision time at the slowest corner, into build/sizing.json with the digest of the spec they came from, every value with its reason |
| `make check-ota` | holds every OTA of the spec at its quiescent point at the spec's corners and compares every device's gm, gds and Cgg with the sizing, in build/doc/ota-op.md. It fails when an OTA, a device or a corner is missing, on an unlisted miss, and on a pending row that names a device or a cell outside the run. |
| `make noise` | the noise budget of the spec at its corners from build/sizing.json and the gm/ID tables, into build/noise.json, its page build/doc/noise.md and the parameters of the noise benches build/noise/network.spice |
| `make check-switches` | every switch's on-resistance at ss_hot and every counting switch's leakage at ff, 85 °C in ngspice against its limits and the sizing, written to build/doc/switches.md |
| `make guard-ring` | checks that an unbroken substrate ring encloses every device of the tswitch in build/gds/tswitch.gds |
| `make peer` | draws five sizes of each device with skold and with the kit's KLayout PCells and compares their layer areas in build/doc/peer-pcells.md. It fails on a rule that skold's drawing breaks, a vertex off the grid, a differing layer without its `skold:miss:peer_KIND_LAYER` row in signoff/pending, or a row with nothing under it. |
| `make netlists` | copies build/netlists/ over the committed netlists/ after you change the spec or a generator |
| `make reports` | runs check-op, check-ota, peer, noise and check-switches and copies their pages from build/doc/ over the committed ones in doc/ |
| `make crossings` | runs each block's shortest signoff bench (ota_gain, tswitch_inj, bias_out, clkgen, edrv, cmp_decide, cmp_leak) on the extracted cells at the six crossings of the locked corners, outside CI, with studies/crossings.py |
| `make clean` | removes build/ and target/ |

## Tools it needs

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: the kit's DRC, LVS with Magic and Netgen, extraction, the specification table, the lock and the planted faults. It is not part of this repository. |
| Rust and cargo | skold itself, with the crates gds21 (GDS), lef21 (LEF), serde, toml and chrono |
| Python with KLayout's module | the layout checks in checks/ and the post-processing in post/, from $PYTHON_EXE (with KLayout's module and numpy 2.4.6), in a virtual environment in build/venv with pytest 9.2.0, scipy 1.17.1 and pydsm 0.15.2. pydsm compiles against cblas.h, which .ci/run installs from Debian's libopenblas-dev. |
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
| `switching` | the VCMR range `vcmr`, the non-overlap `nonoverlap_ns`, the settling target `settle_uv`, the `leakage_share` of the offset row and `loop_pole_ratio`, how far above ota1's unity-gain frequency a switch inside its loop keeps its pole |
| `switch` | one entry a switch: `name`, `kind` (tgate, tswitch, nmos or pmos), `cell`, `nodes` (the second carries the dummies), `on` (A, A_d, B, B_d, RST, B_d&y or B_d&yb), `leak` (DMID, S or P), the `off` and `step` levels, `load`, optional `series` and `in_loop`, and for a tswitch its `dummy_ratio` |
| `modulator` | sampling rate, OSR, full scale, the sensor of the benches (C0, C_p,mid, the outer parasitics), `swing_fraction`, `dr_target_db` and the gain that bounds each OTA's linear output range |
| `rbias` | `w_um`, `l_um` and `segments` of the folded rppd resistor of the `rbias` cell (Rppd.a and Rppd.e set the least 0.5 um) |
| `bias` | the six output currents in uA, `iref_ua`, `unit_ua`, the ratio K, gm/ID and length of the nmos and pmos mirrors, `resistor_w_um` and the longest `segment_l_um`. The four OTA currents must equal the OTAs' `ibn_ua` and `ibp_ua`, and `iref_ua`, `ibn1_ua` and `ibp1_ua` must be whole numbers of `unit_ua`. |
| `vcm` | finger `w_um` and `l_um` of both diodes, the tswitch's `reset_limit` and `kick_limit` by temperature, and `vcmx_noise_share`; the currents are `[bias]`'s `ivr_ua` and `ivx_ua` |
| `clkgen` | least delay, phase and edge, the wiring and strobe loads, the delay stages' length and the margin of the clock generator |
| `edrv` | electrode and line capacitance and the settling margin of the electrode drivers |
| `cmp` | the share of ota2's room beyond v2's swing that the comparator's offset may take (`headroom_share`), `pair_share`, the decision bar `decision_ns` at `decision_mv`, `decision_margin` over the hand model, `wiring_ff` on each latch node and `load_ff` on Y and YN |
| `ota1`, `ota2` | tail current, α, mirror ratio, the two bias currents, common-mode level, least gain, and gm/ID with length for each role (input, mirror, source, sink, tail). `min_gain_db` may not exceed gm/ID(input) / ((1 − α)(gds/ID of sg13_hv_pmos at the mirror length + gds/ID of sg13_hv_nmos at the sink length)), with the least gds/ID of the tables at each length, which skold keeps in its pdk module. |

A size is `{ w_um, l_um, fingers }`, with W the total over all fingers (fingers default to 1).
A tgate's half-size dummies take half the finger width, so a tgate needs at least twice the kit's
least width of 0.30 um. A tswitch's dummy takes `dummy_ratio` (0.5 to 1.0) of its series devices'
finger width on the 5 nm grid, and the series devices are at least as wide as keeps the dummy at
0.30 um. The kit's least lengths are 0.45 um (sg13_hv_nmos) and 0.40 um
(sg13_hv_pmos).

You can also run the binary directly:

    target/release/skold build --spec specs/cdc.toml --out build
    target/release/skold check --spec my.toml
    target/release/skold device nmos --w 2 --l 0.45 --fingers 2 --out nmos.gds
    target/release/skold tables --spec specs/cdc.toml --jobs 2
    target/release/skold size --jobs 2
    target/release/skold swing
    target/release/skold noise
    target/release/skold check-switches --jobs 2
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

Each capacitor is drawn as an array of one square unit for each group whose ratio matters (C_cds
with C_int1, and C_s2 with C_dac2 and C_int2), the unit chosen for least area with every value
within 0.5 %, the overlap of the plates included. The `mim_cap` bench holds each extracted array
within 2 % of its sizing.

## Switches and noise

The switch list in the spec gives each switch's nodes, the phase that turns it on and its levels
while off. `skold size` takes each switch's length as the shortest whose leakage at ff and 85 °C,
at the worse of 3.0 V and 3.6 V and at its own off-state VGS, VDS and VSB, keeps its part of the
leakage share, and its width as the narrowest that settles its step to 1 µV within its phase at
ss_hot. `make check-switches` holds both in ngspice and writes the switch guide in doc/. `make
noise` writes the noise budget of each corner, which the noise benches hold against ngspice
.noise after extraction; doc/noise.md is its page.

## Behavioural loop

post/skold_post runs the loop in the normalised states of the skold architecture, section 1.
From the repository root:

    PYTHONPATH=post build/venv/bin/python -m skold_post.dsm swing --a1 0.14 --c2 0.76 --cycles 4096
    PYTHONPATH=post build/venv/bin/python -m skold_post.dsm run --a1 0.14 --c2 0.76 --cycles 131072 --tone-dbfs -60 --out build/bits.txt
    PYTHONPATH=post build/venv/bin/python -m skold_post.spectrum build/bits.txt
    PYTHONPATH=post build/venv/bin/python -m skold_post.reference

The first prints the largest |u1| and |u2| over 1001 DC inputs as JSON, the second writes one bit
a line, the third prints DR and SNDR, and the last compares the ideal loop with pydsm 0.15.2 and
with the textbook in-band noise. The spectrum leaves out bins 0 and 1 and the tone's bin ±1, and
it refuses a tone that is not a whole number of periods.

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
drain current per um of 1 um wide devices at ff and 85 °C over VGS from −2.5 to 3.6 V, VDS from
0 to 3.6 V and VSB from 0 to 3.0 V, at every length up to 5 um, and build/tables/on_ss_hot/DEVICE.csv
their conductance when fully on at ss_hot.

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
| `tgate` | A, B, EN, ENB, VDD, VSS | MN and MP between A and B, on while EN is high, with half-size dummies MND and MPD on B in antiphase; int2's eight switches share it |
| `tswitch` | DMID, VCMR, A, AB, VDD, VSS | MN1 and MN2 in series from DMID to VCMR, on while A is high; MP3 pulls their middle node T to VDD while A is low; MND is the dummy on DMID, driven by AB, at the switch entry's `dummy_ratio` of MN1's width, placed beside MN1's DMID end so that DMID's wiring stays clear of T |
| `s_fb`, `s_int`, `s_rst1` | A, B, EN, ENB, VDD, VSS | int1's transmission gates, drawn like `tgate` at the sizes of their switch entries |
| `dac2` | OUT, UPB, DOWN, VDD, VSS | int2's reference pair, a pmos to VDD and an nmos to VSS |
| `ccds`, `cint1`, `cs2`, `cdac2`, `cint2` | TOP, BOT, DUM | one capacitor of int1 or int2: square cap_cmim units under one TopMetal1 plate (TOP) on one Metal5 plate (BOT), in common centroid, inside a ring of shorted dummy strips (DUM), with unit and count from build/sizing.json (see the capacitor arrays document) |
| `rbias` | PLUS, MINUS, VSS | rppd segments in series, folded side by side and joined in Metal1, in a substrate ring |
| `ota1`, `ota2` | INP, INN, OUT, IBN, IBP, VDD, VSS | current-mirror OTA with I_L sources at the mirror inputs, sized by gm/ID (see the ota1 document) |
| `bias` | IBN1, IBP1, IBN2, IBP2, IVR, IVX, VDD, VSS | beta multiplier (MN1, MN2 at K = 4 on a folded rppd drawn in the cell, MP1, MP2), a start-up that only leaks once the loop is up (MS1, MS3, MC), and mirrors of whole unit fingers to ota1, ota2 and vcm, the sinking ones cascoded (see the bias page) |
| `vcm` | VCMR, VCMX, VSS | two long diodes of series 1 by 8 um sg13_hv_nmos fingers on one gate, on IVR and IVX from bias (see the vcm page) |
| `cvcmr`, `cvcmx` | TOP, BOT, DUM | the bypasses of VCMR and VCMX, drawn like the capacitor arrays (TOP to the level, BOT and DUM to VSS) |
| `clkgen` | CLK, RST, A, AN, B, BN, AD, ADN, BD, BDN, STB, VDD, VSS | non-overlapping phases with delayed copies and the strobe: long-channel delay and gap elements into MOS loads, and an output inverter a phase sized for its switches' gates (see the clkgen page) |
| `edrv` | Y, AD, BD, DP, DN, UPB, DOWN, VDD, VSS | electrode drivers, a latch that steps the electrode chosen by Y at BD and returns it at AD, and dac2's gate signals (see the edrv page) |
| `cmp` | INP, INN, STB, Y, YN, VDD, VSS | Kobayashi's current-controlled sense amplifier with a triode tail, two inverters and a NOR SR latch that holds Y (see the cmp page) |

The supply current of every cell at tt is tabled in the supply current page.


## Repository

| Path | Content |
|---|---|
| src/ | skold: `spec`, `pdk`, `netlist`, `layout` (`geom`, `mos`, `mim`, `rppd`, `ring`, `place`, one module a cell), `views` (`gds`, `lef`), `cli` |
| specs/cdc.toml | the default spec, also compiled into skold |
| netlists/ | generated schematic netlists, committed and compared with the built ones by signoff |
| signoff/ | cdc.toml, the locked cdc.limits.toml and pending |
| checks/ | the project's own layout checks in KLayout Python, with their pytest cases |
| tests/ | cargo tests, tests/cases/ (specs that the tests feed to skold) and tests/faults/ (planted test bugs that signoff applies to a copy) |
| doc/ | the project's design review, the ota1 and capacitor array documents, a page for each of bias, vcm, clkgen, edrv and cmp, the supply current page, and the pages of the peer comparison, the gm/ID check, the OTA check, the noise budget and the switches, which `make reports` copies from build/doc/ |
| benches/ | signoff benches (ota_gain, noise_ktc, int1_noise, int1_loops, tswitch_inj, mim_cap, bias_out, bias_start, bias_start_slow, ota_gain_bias, vcm_dc, vcm_kick, clkgen, edrv, cmp_decide, cmp_offset, cmp_leak), their scripts and their pytest cases |
| post/ | skold_post: `dsm` (the behavioural loop), `spectrum` (Hann-window DR and SNDR of a bitstream), `reference` (the ideal loop against pydsm and the textbook) and `noise` (ngspice .noise output), with pytest cases in post/tests/ |
| studies/ | decks and scripts of studies outside CI, each with its report, and pytest cases of their scripts. crossings.py reruns any deck bench of signoff/cdc.toml at the crossings; the bias, vcm and logic crossing studies and the study of the tswitch's charge with the drawn AD run their own. |
| runs/ | CI time record |
