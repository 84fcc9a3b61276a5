# Comparator

`cmp` quantises v2, ota2's output, against the reference VCMX once a cycle. The reference goes to
INP and v2 to INN, so Y is high (y = +1) when v2 lies below the reference. It is a dynamic latch
after Kobayashi (the current-controlled latch sense amplifier) followed by an SR latch, and it
draws no static current. While STB is low, M7 and M8 precharge the latch nodes LN and LP to VDD,
and M9 and M10 precharge the pair's drain nodes NP and NN, so no decision leaves a trace in the
next. STB rises at the start of phase B. The tail MT then lets the input pair M1 and M2 discharge
NP and NN, and through the latch NMOS M3 and M4 the nodes LN and LP. The side with the larger
gate voltage falls faster, the PMOS M5 and M6 turn on once both nodes have fallen by |VTP|, and
the cross-coupled pair regenerates until one node is at VSS and the other back at VDD. Neither
state has a path from VDD to VSS.

Two inverters carry LN and LP to SN and SP, and a NOR SR latch holds Y until the next strobe. LN
falls when INP lies above INN, so SN rises, YN falls and Y rises. While STB is low, both latch
nodes sit at VDD, SN and SP are low and the SR latch holds Y. Because clkgen keeps STB low while
RST is asserted, RST holds the bit.

The inputs must not be exchanged. With y = +1, edrv steps DN down, which raises v1 through the
inverting first integrator and v2 with it, and d2_hi ties C_dac2 to VDD, which raises v2 as
well. Only with v2 on INN do both paths feed back negatively.

The inverters are there because a gate of the SR latch loads its input by a channel charge that
depends on the latch's state. When the latch nodes drove NAND inputs directly, the schematic
decided for the state that the SR latch held, against 10 mV of input at ss_hot.

## Ports

| Port | Direction | Function |
|---|---|---|
| INP | input | the reference, VCMX (1.5 V nominal) |
| INN | input | v2, ota2's output |
| STB | input | strobe: precharge while low, decide at its rising edge |
| Y | output | high when INP was above INN at the last strobe, so v2 below the reference (y = +1) |
| YN | output | the complement of Y |
| VDD | supply | 3.3 V |
| VSS | supply | ground, and the substrate ring |

## Sizing

`make size` sizes the comparator from the `[cmp]` section of the spec and writes every device
with its reason into the `cmp` section of build/sizing.json. Every device has the least length of
the kit (0.45 µm for sg13_hv_nmos, 0.40 µm for sg13_hv_pmos) and the least finger of the gm/ID
tables (1 µm), except the tail.

| Step | Rule | Value |
|---|---|---|
| Offset bar | `headroom_share` (25 %) of the room in ota2's range that v2's swing leaves, at the corner where the least is left | 25 % of 546.4 mV at ff_cold, 136.6 mV for \|mean\| + 3σ |
| Input pair | `pair_share` (50 %) of the offset variance from the kit's threshold mismatch, W·L ≥ 2·(7 mV·µm)²/σ² at the least L | 0.095 µm², so the tables' least finger, 1 µm by 0.45 µm |
| Tail | the longest (least current) whose hand-model decision for 1 mV stays within 20 ns / `decision_margin` (4) at the slowest corner | 1 µm by 1.53 µm |
| Latch, inverters, SR latch, precharge | the tables' least finger at the least L | 1 µm |

The loop carries v2's mean to the comparator's threshold, so the offset moves v2's swing by the
same amount. The integrator capacitors keep v2 within 60 % of ota2's linear range (see the
capacitor page), and the comparator may take a quarter of the rest. The remainder is left for
ota2's own offset and for excursions beyond the swing histogram. Where the bar comes from is
printed with the sizing.

The tail sits in triode with its gate at VDD, so its length sets the pair's current and gm/ID.
The less current, the higher the pair's gain gm/ID·|VTP| ahead of the latch, which divides both
the latch's mismatch and the imbalance of the drawn latch nodes. The hand model adds three parts
at each corner from the tables. The pair's current discharges NP by VTN and then NP and LN by
|VTP| (the integration), the latch regenerates from the gain times 1 mV to VDD/2 with the
latch's gm at mid-rail, and the inverter and the two NOR stages drive Y to VDD/2. `wiring_ff`
(20 fF a latch node) and `load_ff` (20 fF on Y and on YN, for edrv's gates) are the loads it
assumes. The tables are read no higher than 3.0 V of VGS, because they cannot be read in triode
much above that.

At ss_hot the model gives 1.53 ns to integrate on 26.6 fF at 21.4 µA a side (gm/ID 4.3),
0.81 ns to regenerate from a gain of 2.71, and 2.66 ns through the inverter and the SR latch,
5.00 ns in all. The drawn cell takes 7.02 ns (`cmp_decide`, below), so the model reads it
1.4 times fast, which is what the margin of 4 is for.

## Layout

The cell is a two-row plan of the project's placer, 22.095 µm by 20.53 µm (453.6 µm²), with
109.9 fF of extracted wiring. It is clean in DRC and LVS with all 23 devices and 7 ports
(`signoff run signoff/cdc.toml --only drc,lvs,pex,lef,rebuilt,spec,goals -v` at commit 577aef7).

The placer routes every net on Metal2 tracks to a Metal3 trunk at the right of the cell, in an
order that follows the placement, so the two latch nodes cannot be drawn as mirror images. The
extracted cell has 26.0 fF on LN and 28.2 fF on LP, and LN couples 4.3 fF to VDD where LP
couples 0.9 fF. This imbalance shows as 34 to 39 mV of offset without mismatch at every corner
and crossing, where the schematic gives −0.07 mV, within the bisection's 0.15 mV. Of the stack
orders tried, the one kept gave 24 mV with an earlier 3.9 µm tail, where two others gave 62 and
86 mV with the same tail. The pair's gain ahead of the latch, set by the tail, keeps the offset
at about a quarter of the bar. A hand-drawn mirror layout of the latch would remove it.

The wiring also sets the speed and the charge. On the schematic at ss_hot the decision takes
2.44 ns and the cell draws 0.027 µA clocked at fs (`signoff sim signoff/cdc.toml cmp_decide
--corner ss_hot --schematic`), against 7.02 ns and 0.078 µA extracted.

## Figures

The figures below are from the `signoff run` named above, on the extracted cell, unless the
table says otherwise. The same run on the merge with main at commit e2912d8, which brings the
bias cell, gave the same figures.

| Figure | tt | ss_hot | ff_cold | Bar | Bench |
|---|---|---|---|---|---|
| Decision time for 1 mV from the threshold (ns) | 5.28 | 7.02 | 3.82 | ≤ 20 | `cmp_decide` |
| Offset without mismatch (mV) | 35.4 | 38.2 | 34.2 | within ±136 | `cmp_decide` |
| Supply current clocked at fs (µA) | 0.094 | 0.078 | 0.115 | ≤ 0.1 | `cmp_decide` |
| Charge a cycle (fC) | 737 | 613 | 901 | | `cmp_decide` |
| Leakage, STB held low (pA) | 0.84 | 7.5 | 1.67 | ≤ 10 000 | `cmp_leak` |
| Leakage, STB held high (pA) | 1.53 | 13.3 | 3.32 | ≤ 10 000 | `cmp_leak` |
| Hand-model decision time (ns) | 3.55 | 5.00 | 2.49 | | `make size` |

The offset over 50 fixed-seed Monte Carlo samples at tt (`cmp_offset`) has a mean of 32.2 mV and
a σ of 17.3 mV, so mean − 3σ is −19.7 mV and mean + 3σ is 84.1 mV, within the bar of ±136 mV.
The samples spread from −4.5 to 74.2 mV.

The supply current at tt, for the supply table, is 0.094 µA. It misses the comparator's 0.1 µA
of the supply plan at ff_cold by 15 %, with each decision flipping the SR latch into the 20 fF
loads on Y and YN, which is the most it can toggle. Most of the charge goes into the wiring.

### Hand check of the offset

The sizing predicts σ = 16.6 mV at tt, which no signoff bench re-simulates. By hand, with the
kit's 7 mV·µm and 4.5 mV·µm of threshold mismatch and 0.5 %·µm of current factor for the nmos, the
pair's gm/ID of 4.12 and a gain of 2.51 ahead of the latch, both from the sizing's reason:

| Part | Formula | mV |
|---|---|---|
| Pair threshold | √(2·7²/0.45) | 14.76 |
| Pair current factor | √(2·(5/4.12)²/0.45) | 2.56 |
| Latch thresholds over the gain | √(2·7²/0.45 + 2·4.5²/0.40) / 2.51 | 7.12 |
| Total | root sum of squares | 16.58 |

The Monte Carlo σ of 17.3 mV lies 4 % above it. The cargo test
`offset_sigma_follows_the_area_law` holds the formula to such a hand figure.

## Noise

The noise budget carries 1 mV rms for the comparator (`COMPARATOR_NOISE_V` in the noise
sizing), and this stays a placeholder. ngspice has no device noise in a transient run, so the
fraction of decisions one way against a small input could not be measured without a noise
model of the project's own. By hand, the pair's thermal noise integrated over the integration at
ss_hot, 4kTγ/(gm·T) with gm = 92 µS, T = 1.53 ns and γ = 1, gives 0.37 mV rms, and the kT/C of
the two latch nodes divided by the gain gives 0.23 mV, about 0.44 mV rms together. The
comparator's noise is shaped like the quantisation error, so even 1 mV puts 5.5·10⁻¹⁶ x² in band
at 3.3 V, under 10⁻⁵ of the 1.25·10⁻¹⁰ budget.

## Benches

| Bench | What it does | Cost |
|---|---|---|
| `cmp_decide` | finds the threshold by bisection over ±300 mV in 12 strobes, then runs four cycles at fs at the threshold ±1 mV, each decision flipping the SR latch; prints `offset_mv`, `decision_ns` (the slower of Y and YN), `charge_fc` and `idd_ua` over the last three cycles | about 12 s a corner |
| `cmp_offset` | the same bisection alone, one run for each Monte Carlo sample; a search that does not start from a low and a high decision prints no offset | about 1.2 s a sample |
| `cmp_leak` | STB held low and held high after a decision, each as an operating point; prints `leak_low_pa`, `leak_high_pa` and `idd_ua`, the larger in µA | about 1.6 s a corner |

`cmp_offset` prints no `idd_ua`, because its single strobes are no running point. The rows
`cmp_decision`, `cmp_offset`, `cmp_offset_corners`, `cmp_idd`, `cmp_leak_low` and
`cmp_leak_high` in signoff/cdc.toml hold the figures above, each with its goal. The corner
crossings are in the comparator crossing study.

The pytest file benches/tests/test_cmp_benches.py runs each deck on a behavioural stand-in of
known threshold, delays and supply current, and on stand-ins that never decide or never latch,
which must print no figure. The cargo tests in tests/cmp.rs hold the spec section's limits, the
kit's mismatch reader, the offset bar, the hand model, the sizing and the plan.
