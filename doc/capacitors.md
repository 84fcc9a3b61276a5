# Capacitor arrays

Each capacitor of the two integrators is a cell of its own: an array of equal square cap_cmim
units in common centroid inside a ring of dummy strips. `make size` chooses each array's unit and
count from the capacitor values of the sizing and writes them with their reasons into the `mim`
section of build/sizing.json. `make views` draws the cells from there, and `skold build` refuses
arrays that no longer match the capacitor values of the same file.

## Cells and ports

| Cell | Capacitor | TOP | BOT |
|---|---|---|---|
| `ccds` | C_cds | S, the summing node of ota1 | DMID |
| `cint1` | C_int1 | S | P |
| `cs2` | C_s2 | S2 in phase A, VCMX in phase B | VCMX in phase A, OUT1 in phase B |
| `cdac2` | C_dac2 | S2 in phase A, VCMX in phase B | VCMX in phase A, VDD or VSS in phase B |
| `cint2` | C_int2 | S2 | OUT2 |

Every cell has three ports: TOP on TopMetal1, BOT on Metal5 and DUM. The top plate goes to the
summing-node side, because it carries far less capacitance to ground than the bottom plate (see
the last table). The top and bottom plates of each dummy are shorted, so the dummies add no
capacitance between TOP and BOT. Tie DUM to VSS or another quiet net. TOP is reached from
TopMetal2 above and BOT from Metal4 below, since the dummy ring surrounds both plates.

## Choosing the unit

skold reads four figures from the kit under $PDK_ROOT each time `make size` runs, and stops when
a file is missing or reads differently.

| Figure | Value | Where the kit gives it |
|---|---|---|
| Area capacitance | 1.5 fF/µm² | cap_carea, section cap_typ of the SG13G2 ngspice capacitor corner library |
| Edge capacitance | 0.04 fF/µm of perimeter | CJSW of the model cmim_core in the ngspice capacitor models |
| Mismatch of one device | 1 %·µm / √A (1σ) | agauss(1, 0.01, 1), scaled by 1/√(area in µm²), in cap_cmim of the ngspice capacitor mismatch models |
| TopMetal1 over Metal5 | 42.7 aF/µm² | the overlap of metal6 over metal5 in the nominal variant of Magic's extraction rules for the kit |

A unit of w by l µm holds 1.5·w·l + 0.08·(w + l) fF, as ngspice computes it. A one-off ngspice
AC run at tt, outside the project, gave 151.6 fF for 10 by 10 µm and 152.0 fF for 5 by 20 µm,
equal to the formula.

The random mismatch of a capacitor is 1 %·µm over the square root of its whole MIM area, whatever
its unit, so a larger or smaller unit buys no matching and the unit is chosen for area. The
capacitors whose ratio sets a loop coefficient share one unit, so that an error at the MIM's edge
moves them alike. These are C_cds and C_int1 (g and a1), and C_s2, C_dac2 and C_int2 (c2 and d2).
Nothing in the loop asks for more, so each capacitor keeps its own array rather than sharing one
with another.

For each group skold tries every square side on the 5 nm grid from the least plate (1.64 µm,
MIM.a and TM1.a) to the largest MIM device (75 µm, MIM.g, SG13G2 layout rules, section 6.11). A
side is usable when a whole count of units, with the top plate's overlap of the bottom plate
outside the MIM, comes within 0.5 % of every capacitor of the group. Each count takes the grid of
least footprint that holds it. skold keeps the counts and grids of the usable side with the least
total area, and of the sides that give those same counts and grids it takes the one with the
least largest error. The fringe along the top plate's outer edge is not counted. It adds about
19 aF per µm of that edge to `cint1` in the run below (5.6 fF along about 290 µm), which is what
the rest of the 2 % band is left for.

## Drawing an array

The units stand MIM.b (0.6 µm) apart under one TopMetal1 plate (TOP) and on one Metal5 plate
(BOT), so outside the MIM only the narrow strips between units carry either metal. A count that
does not fill its grid leaves free places in opposite corners, in pairs, and at the centre for an
odd remainder in a grid whose sides are odd, so the centroid of the units stays at the array's
centre. skold refuses a count that cannot be placed that way, and one whose units would fall
apart.

The dummy ring is made of strips of the least plate's width (1.64 µm), one beside each outer unit,
1.8 µm from the units. That gap is set by the two MIM.c margins (0.6 µm each) and the Metal5 space
of wide lines (M5.f, 0.6 µm, section 5.17), which binds ahead of TM1.b. The dummies' TopMetal1 and
Metal5 plates are tied by one TopVia1 in each corner of the ring. An array is thus 8.08 µm wider
and taller than its units and the gaps between them.

## Arrays of the sized capacitors

The sized values are those of the swing-histogram sizing with ota1 at α = 0.75. The unit,
count, area, drawn value and overlap come from `make size`, and the extracted value from the
`mim_cap` bench at tt, both in the `make test` of `.ci/run` on main at commit 87daafa. Drawn is
the count times the unit's value from the kit's figures, and overlap is the predicted
capacitance of the plates' overlap outside the MIM. Error is the extracted value against the
sized one.

| Cell | Unit (µm) | Units | Grid | Area (µm²) | Sized (pF) | Drawn (pF) | Overlap (fF) | Extracted (pF) | Error | Mismatch (1σ) |
|---|---|---|---|---|---|---|---|---|---|---|
| `ccds` | 13.98 | 16 | 4 × 4 | 4 330 | 4.7365 | 4.7264 | 8.72 | 4.7396 | +0.07 % | 0.018 % |
| `cint1` | 13.98 | 25 | 5 × 5 | 6 461 | 7.3997 | 7.3849 | 14.55 | 7.4051 | +0.07 % | 0.014 % |
| `cs2` | 3.06 | 34 | 5 × 7, centre free | 853 | 0.5000 | 0.4942 | 4.35 | 0.5006 | +0.13 % | 0.056 % |
| `cdac2` | 3.06 | 10 | 2 × 5 | 382 | 0.1465 | 0.1454 | 1.01 | 0.1472 | +0.47 % | 0.103 % |
| `cint2` | 3.06 | 46 | 6 × 8, 2 places free | 1 082 | 0.6736 | 0.6686 | 6.46 | 0.6770 | +0.50 % | 0.048 % |

The five arrays take 13 108 µm² for 13.46 pF, about 974 µm² a picofarad. The 5 µm unit of the
retired `mimarray` cell needed about 1 350 µm² a picofarad (27 000 µm² for 20 pF, design review,
row 12). The sized ratios are 0.640 for C_cds/C_int1, 0.742 for c2 = C_s2/C_int2 and 0.218 for
d2 = C_dac2/C_int2. From the extracted values C_cds/C_int1 comes out 0.01 %, c2 0.38 % and d2
0.03 % below the sizing.

## Checking the extracted arrays

The `mim_cap` bench drives the top plate of each extracted array at 1 MHz, with the bottom plate
and DUM at ground, and takes the capacitance between the plates from the bottom plate's current.
A second copy of each array, driven from its bottom plate, gives that plate's capacitance to
ground. The bench reads the sized and drawn values from build/benches/mim_arrays.inc, which
`skold build` writes from the sizing, and prints each array's error against its sizing
(`ccds_err_pct` and so on). The stretch rows `mim_ccds` to `mim_cint2` hold it within ±2 % through
a `[[goal]]` each. They are judged at tt only, because the capacitor corners move every MIM by the
same ±10 %, which no ratio of the loop sees.

| Cell | Between the plates beyond the units (fF) | TOP to ground (fF) | BOT to ground (fF) |
|---|---|---|---|
| `ccds` | 13.2 | 19.2 | 47.4 |
| `cint1` | 20.2 | 24.1 | 66.7 |
| `cs2` | 6.4 | 6.5 | 12.3 |
| `cdac2` | 1.9 | 3.6 | 6.3 |
| `cint2` | 8.4 | 6.9 | 13.7 |

The first column is the extracted value less the drawn one, from the run named above. The bottom
plate of `ccds` adds its 47 fF to the parasitic capacitance of DMID.

As a hand check of `cint1`, 25 units of 13.98 µm hold 25 × (1.5 × 13.98² + 0.04 × 4 × 13.98) fF,
which is 7.3849 pF. The sizing predicts 14.55 fF for the top plate over the bottom plate outside
the MIM, at 42.7 aF/µm² (the KLayout measurement of that overlap was made on the earlier 17.73 µm
arrays, where it agreed with the prediction, and was not repeated). The bench measured 7.4051 pF,
so the fringe along the top plate's outer edge adds the remaining 5.6 fF.
