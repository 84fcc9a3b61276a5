# ota1 on a bare load and in phase B

The `int1_loops` bench judges ota1 in int1's own networks. This study adds two cases outside
them. The first repeats the light-load case of design review row 10, ota1 in unity gain with only
a capacitor on OUT. The second runs phase B in time, with the largest electrode step, to show how
much of the phase the settling takes after ota1 was resized for its noise share.

## Set-up

You can repeat every number below with

    signoff extract signoff/cdc.toml ota1
    python3 studies/ota1_int1.py

from the top of the repository, after `make views`. The script reads the extracted ota1 from
build/extracted/ota1.spice, the capacitors from build/sizing.json and the corners from
signoff/cdc.limits.toml. It runs ngspice-45 with the kit's HV models, one thread per run and two
runs at a time, and takes about 35 s. Each run has its own folder under build/runs/ota1_int1/,
and the printed tables are kept in build/runs/ota1_int1/summary.txt.

| Case | Deck |
|---|---|
| bare load | ota1 in unity gain, INP at 1.5 V, a capacitor from OUT to ground, the loop broken at INN with the probe of the `int1_loops` bench |
| phase B | the phase-B network of the `int1_loops` bench, with the sensor split into its two electrodes. The electrode of 1.5·C0 (x = ±0.5) steps by VDD in 1 ns, 10 ns into the run: DP rising, or DN falling. The run goes on to 8 µs, and its last value is taken as settled. |

The figures below come from the extracted ota1 at commit 4a743ff, on the earlier sizing at
α = 0.8 with C_cds 4.74 pF, C_int1 6.69 pF and C_s2 0.50 pF.

## Bare load

Unity-gain margin in degrees, at the unity-gain frequency in MHz:

| Corner | 0.5 pF | 1 pF | 2 pF | 4 pF | 11 pF |
|---|---:|---:|---:|---:|---:|
| tt | 27.5 at 9.42 | 42.3 at 6.38 | 58.4 at 3.89 | 71.8 at 2.15 | 83.0 at 0.82 |
| ss_hot | 28.1 at 8.13 | 42.9 at 5.48 | 59.0 at 3.33 | 72.3 at 1.84 | 83.2 at 0.70 |
| ff_cold | 26.9 at 11.15 | 41.6 at 7.58 | 57.7 at 4.65 | 71.4 at 2.58 | 82.8 at 0.98 |

Review row 10 found 9.2°, 23.5°, 39.9°, 56.8° and 75.7° at these loads at ss_hot before the
resizing. With one-to-one mirrors ota1's transconductance is gm1 rather than 2·gm1, 60 µS against
90 µS at tt in `make check-ota`, so the unity-gain frequency at a given load moves down against
the mirror poles. ota1 still needs about 2 pF on a bare output for 60°. In int1's networks the
`int1_loops` bench finds at least 65.2°.

## Settling in phase B

Time from the edge until v1 stays within the given fraction of its step, and what is left of the
step at the end of phase B (3.886 µs after the phase starts):

| Corner | Electrode | Step of v1 (V) | 10⁻³ (µs) | 10⁻⁴ (µs) | 10⁻⁵ (µs) | Left at the phase end |
|---|---|---:|---:|---:|---:|---:|
| tt | DP | −0.401 | 1.00 | 1.13 | 1.26 | 4.0·10⁻⁷ |
| tt | DN | +0.401 | 1.18 | 1.24 | 1.37 | 4.5·10⁻⁷ |
| ss_hot | DP | −0.364 | 0.97 | 1.12 | 1.26 | 4.9·10⁻⁷ |
| ss_hot | DN | +0.364 | 1.15 | 1.22 | 1.38 | 4.1·10⁻⁷ |
| ff_cold | DP | −0.437 | 1.02 | 1.13 | 1.24 | 3.7·10⁻⁷ |
| ff_cold | DN | +0.437 | 1.20 | 1.26 | 1.37 | 5.3·10⁻⁷ |

Most of the first microsecond is slewing: the step puts 2.4 to 2.9 pC on S, which ota1 returns
at B·(I_tail − I_L) = 3.6 µA. v1 is within 10⁻⁵ of its step 1.38 µs after the edge at the worst,
so more than half of the phase is left. The rest of about 5·10⁻⁷ at the phase end is a slow
tail that this study does not resolve into its cause, and its size depends on taking the value
at 8 µs as settled.

Phase A was not run in time, and neither was a step at an operating point of v1 away from VCMX.
