# bias, the reference and mirrors of the front end

`bias` is a beta multiplier on an rppd resistor. The diode MN1 and the degenerated device MN2,
K = 4 times as wide, carry one reference current each through the PMOS pair MP1 and MP2, and
MN2's source sits on the resistor, so that I·R = VGS(MN1) − VGS(MN2). Every output is a whole
number of unit fingers of MN1 or MP1 where its current allows, so ota1's tail (through IBN1) and
its I_L sources (through IBP1) come from one reference with their ratio set by the drawing. The
sinking outputs have cascodes, biased by one unit through two stacked diodes, so that their lower
devices sit at the diode's own VDS. The resistor is drawn inside the cell beside the transistors,
with its first head wired to MN2's source in Metal3.

The start-up draws no current once the loop is up. The PMOS MC couples node X to the supply while
it ramps, X turns on MS1, and MS1 pulls PB into NB until the loop conducts. NB then turns on MS3,
which holds X at VSS, so MS1 is held off at VGS = −VGS(MN1) and only leaks. The cell cannot
restart by itself after the loop has collapsed with the supply up, because nothing pulls X high
again. It starts from a ramp of 10 µs and of 1 ms at every corner (see below).

The comparator `cmp` is fully dynamic and takes no bias current.

## Ports

| Port | Direction | Function | Current (µA) |
|---|---|---|---:|
| IBN1 | output, sourced | into ota1's IBN diode (MBN), which sets the tail | 2.0 |
| IBP1 | output, sunk | out of ota1's IBP diode (MBP), which sets each I_L source | 2.25 |
| IBN2 | output, sourced | into ota2's IBN diode | 0.6 |
| IBP2 | output, sunk | out of ota2's IBP diode | 0.3 |
| IVR | output, sourced | into vcm's VCMR stack | 0.25 |
| IVX | output, sourced | into vcm's VCMX stack | 0.25 |
| VDD, VSS | supply | 3.3 V and ground; the ring and the resistor's ring are on VSS | |

The currents are the `[bias]` section of the spec. The four OTA currents must equal the OTAs'
`ibn_ua` and `ibp_ua`, and `iref_ua`, `ibn1_ua` and `ibp1_ua` must be whole numbers of `unit_ua`,
or `skold check` refuses the spec. An output that is not a whole number of units, such as IBP2
(1.2 units), gets the fewest fingers of the unit finger scaled in width.

## Sizing

`skold size` sizes the cell at tt and writes every value with its reason into the `bias` entry of
build/sizing.json. The unit finger of each kind carries `unit_ua` (0.25 µA) at the gm/ID and
length of its role (nmos 14 at 5 µm, pmos 12 at 5 µm), which gives 2.74 µm and 5.11 µm fingers.
The reference is `iref_ua` = 0.5 µA, two fingers in each diode. The resistor follows from the
tables' VGS at the two current densities, with MN2's source at I·R: 0.6467 V − 0.5833 V over
0.5 µA is 126.6 kΩ, drawn as 13 segments of 0.5 by 18.91 µm with the kit's sheet resistance and
head resistance read from its models. The start-up switches are 1 by 1 µm and MC is one PMOS
unit finger, at least ten times their gate area.

| Device | Kind | W (µm) | L (µm) | Fingers | Role |
|---|---|---:|---:|---:|---|
| MN1 | nmos | 5.48 | 5 | 2 | reference diode |
| MN2 | nmos | 21.92 | 5 | 8 | degenerated device, K = 4 |
| MP1, MP2 | pmos | 10.22 | 5 | 2 | PMOS pair |
| MIBN1 | pmos | 40.88 | 5 | 8 | IBN1 |
| MIBP1, MKIBP1 | nmos | 24.66 | 5 | 9 | IBP1 and its cascode |
| MIBN2 | pmos | 12.27 | 5 | 3 | IBN2 |
| MIBP2, MKIBP2 | nmos | 3.28 | 5 | 2 | IBP2 and its cascode |
| MIVR, MIVX | pmos | 5.11 | 5 | 1 | IVR, IVX |
| MCP, MCA, MCB | pmos, nmos | 5.11, 2.74 | 5 | 1 | cascode bias |
| MS1, MS3 | nmos | 1 | 1 | 1 | start-up and its release |
| MC | pmos | 5.11 | 5 | 1 | start-up capacitor |

The sizing also predicts the reference at each corner from the tables and the corner's resistor
case. The beta multiplier's current rises with temperature, and the locked corners pair heat with
the high resistor, so the reference moves little across them: 0.497, 0.506 and 0.491 µA at tt,
ss_hot and ff_cold against 0.5 µA. The cargo test `reference_current_meets_the_weak_inversion_equation`
holds the tt prediction against I·R·n = ln K / mean(gm/ID), with n from the tables' peak gm/ID,
by hand: 0.483 µA against 0.497 µA.

The cell is 210.4 by 22.2 µm (4666 µm²), and it is clean in DRC and LVS in `signoff run`.

## Figures

The figures below come from `signoff run signoff/cdc.toml` on the extracted cells at commit
fc3136f, with the sizing of α = 0.75. That run ended SIGNOFF OPEN, with every failed item on
signoff/pending.

| Figure | tt | ss_hot | ff_cold | Bench |
|---|---:|---:|---:|---|
| supply current, the whole VDD pin (µA) | 4.372 | 4.417 | 4.337 | `bias_out` idd_ua |
| own supply current, less the sourced outputs (µA) | 1.254 | 1.268 | 1.244 | `bias_out` idd_core_ua |
| IBN1 (µA) | 2.010 | 2.031 | 1.993 | `bias_out` |
| IBP1 (µA) | 2.262 | 2.286 | 2.243 | `bias_out` |
| IBN2 (µA) | 0.606 | 0.611 | 0.602 | `bias_out` |
| IBP2 (µA) | 0.291 | 0.296 | 0.285 | `bias_out` |
| IVR, IVX at 1.5 V (µA) | 0.251 | 0.254 | 0.249 | `bias_out` |
| IBP1 / IBN1 against 1.125 (%) | 100.03 | 100.03 | 100.04 | `bias_out` ratio_pct |
| α as ota1's mirrors see it | 0.7545 | 0.7548 | 0.7539 | `bias_out` alpha |
| ota1's diode current against its design (%) | 98.2 | 98.1 | 98.5 | `bias_out` diode_pct |
| start-up switches once the loop is up (pA) | 0.0034 | 0.014 | 0.0023 | `bias_out` startup_pa |
| outputs within 5 %, 10 µs ramp (µs from its start) | 11.03 | 11.08 | 10.97 | `bias_start` start_us |
| outputs within 5 %, 1 ms ramp (µs from its start) | 446 | 414 | 548 | `bias_start_slow` start_us |
| ota1's gain on the bias cell (dB) | 65.75 | 65.61 | 65.72 | `ota_gain_bias` gain_db |
| phase A margin on the bias cell (°) | 91.5 | 88.3 | 87.3 | `int1_loops_bias` pm_a_deg |
| phase B margin on the bias cell (°) | 67.5 | 68.0 | 66.9 | `int1_loops_bias` pm_b_deg |

The supply current at tt is 4.37 µA at the VDD pin. Of that, 3.10 µA are the currents it sources
into the OTAs and vcm (IBN1, IBN2, IVR, IVX), and 1.25 µA are its own: the two branches of the
multiplier and the cascode bias. IBP1 and IBP2 are drawn from the OTAs' own supply. IVR and IVX
are measured into 1.5 V, since vcm is not drawn yet.

The outputs are measured through 0 V sources into ota1 and ota2 in unity gain at VCMX. The ratio
that ota1 sees is measured on copies of its MBN, M0, MBP and ML3 (from build/benches/bias_loads.inc,
written by `skold build`), fed the measured IBN1 and IBP1 with their drains held at ota1's own
TAIL and N3. α is I_L over half the tail. The start-up switches are measured by replicas at the
cell's node voltages, because the extracted cell's inner currents cannot be probed.

Each bench takes about 1 s (`bias_out`), 7 s (`bias_start`), 3 s (`bias_start_slow`), 1 s
(`ota_gain_bias`) and 5 s (`int1_loops_bias`) a corner on one core.

## Mismatch and ota1's α (design review row 11)

With α = 0.8, a 10 % error of I_L against the tail takes 40 % off ota1's diode current. The
spreads below come from 50 fixed-seed mismatch samples at tt of `bias_out` and `int1_loops_bias`
(`signoff sim signoff/cdc.toml BENCH --corner tt --samples 50`). The α = 0.8 column was run on a
copy of this branch with the `[ota1]` and `[bias]` sections of that sizing (ibp 1.2 µA, iref
0.4 µA, unit 0.2 µA), the α = 0.75 column by `signoff run` as above. σ is taken over 49 degrees
of freedom, as signoff takes it.

| Figure | α = 0.8, ibp 1.2 µA | α = 0.75, ibp 2.25 µA |
|---|---:|---:|
| IBP1 / IBN1, σ | 2.52 % | 2.32 % |
| α as ota1 sees it, mean and σ | 0.803, 0.034 | 0.751, 0.030 |
| ota1's diode current, mean − 3σ | 47.9 % | 63.1 % |
| ota1's diode current, least of 50 | 42.6 % | 73.2 % |
| phase B margin, mean − 3σ | 59.6° | 62.9° |
| phase B margin, least of 50 | 60.0° | 64.5° |
| phase A margin, mean − 3σ | 84.2° | 87.3° |
| ota1's noise share at tt, mean | 26.0 % | 27.6 % |

Most of the spread of α comes from ota1's own mirrors, not from the bias cell: MBN with M0 and
MBP with ML3 of the α = 0.8 sizing, fed ideal currents, gave α a σ of 3.9 % on their own in a
60-seed ngspice run outside signoff, whose deck is not kept. At α = 0.8 the
diode current fell to under half and phase B's margin below 60° at mean − 3σ, so α was chosen
again. α = 0.75 is the largest value below 0.8 for which `alpha * tail_ua / 2 / ibp_ua` is whole
and MBP's finger stays within the tables; it takes each I_L source as one MBP unit at 2.25 µA.
It costs 1.35 µA more in ota1 (11.75 µA) and 1.9 dB of gain (65.4 dB at ss_hot as sized), and
it moves ota1's noise share at ss_hot to 39.1 % (`int1_loops`) and 0.399 (`noise_ota_share`)
against the bar of 40 %. The rows `bias_diode_mc`,
`int1_margin_b_bias_mc` and `bias_ratio_mc` hold the new spreads.

## Noise of the bias currents

The bias cell's output noise reaches int1's sampled node through ota1. Comparing the `all_a_uv`
and `all_b_uv` figures of `int1_loops_bias` with those of `int1_loops` (ideal sources) in the run
above, it adds 2.0 %, 2.7 % and 1.4 % of the 90 dB noise budget in band at tt, ss_hot and
ff_cold, which the noise budget does not count yet. Its source is not found. In runs of
`benches/int1_loops.py --bias` at ss_hot outside signoff (with a header for ss, 85 °C, 3.0 V, wcs), phase
B's noise rose from 74.0 to 76.6 µV rms on the extracted cells and from 71.6 to 72.6 µV rms on
the schematics. Capacitors of 1, 4 and 16 pF from NB to VSS and from PB to VDD took it only to
76.3 µV, and the bias mirrors at gm/ID 8 instead of 14 and 12 took the schematic figure only to
72.4 µV.

## Crossings

`studies/bias_crossings.py` runs `bias_out`, `bias_start` and `int1_loops --bias` at the
crossings; its report is studies/bias-crossings.md. The reference follows T/R, so it moves by
−25 % (−40 °C with the wcs resistor) to +34 % (85 °C with the bcs resistor). The ratio and α
hold, the cell starts everywhere, and ota1's margins stay above 66.9°.

## Reproducing

    make views
    signoff sim signoff/cdc.toml bias_out --corner tt --samples 50
    signoff sim signoff/cdc.toml bias_start --corner ss_hot
    signoff extract signoff/cdc.toml bias ota1 ota2 && python3 studies/bias_crossings.py

The cargo tests are in tests/bias.rs, and the pytest cases of the decks in
benches/tests/test_bias_benches.py.
