# Capacitor arrays

Each capacitor of the two integrators is a cell of its own: an array of equal square cap_cmim
units in common centroid inside a ring of dummy strips. `make size` chooses each array's unit and
count from the capacitor values of the sizing and writes them with their reasons into the `mim`
section of build/sizing.json. `make views` draws the cells from there, and `skold build` refuses
arrays that no longer match the capacitor values of the same file. The capacitor values are
provisional until the swing-histogram sizing, so the arrays and every figure below follow them.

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

skold reads three figures of cap_cmim from the SG13G2 ngspice models under $PDK_ROOT each time
`make size` runs, and stops when a file is missing or reads differently.

| Figure | Value | Where the kit gives it |
|---|---|---|
| Area capacitance | 1.5 fF/µm² | cap_carea, section cap_typ of the capacitor corner library |
| Edge capacitance | 0.04 fF/µm of perimeter | CJSW of the model cmim_core in the capacitor models |
| Mismatch of one device | 1 %·µm / √A (1σ) | agauss(1, 0.01, 1), scaled by 1/√(area in µm²), in cap_cmim of the capacitor mismatch models |

A unit of w by l µm therefore holds 1.5·w·l + 0.08·(w + l) fF, as ngspice computes it. A one-off
ngspice AC run at tt, outside the project, gave 151.6 fF for 10 by 10 µm and 152.0 fF for 5 by
20 µm, equal to the formula.

The random mismatch of a capacitor is 1 %·µm over the square root of its whole MIM area, whatever
its unit, so a larger or smaller unit buys no matching and the unit is chosen for area. The
capacitors whose ratio sets a loop coefficient share one unit, so that an error at the MIM's edge
moves them alike. These are C_cds and C_int1 (g and a1), and C_s2, C_dac2 and C_int2 (c2 and d2).
Nothing in the loop asks for more, so each capacitor keeps its own array rather than sharing one
with another.

For each group skold tries every square side on the 5 nm grid from the least plate (1.64 µm,
MIM.a and TM1.a) to the largest MIM device (75 µm, MIM.g, SG13G2 layout rules, section 6.11). A
side is usable when a whole count of units draws every capacitor of the group within 0.5 % of its
value, which leaves the rest of the 2 % band to the wiring. Each count takes the grid of least
footprint that holds it. skold keeps the counts and grids of the usable side with the least total
area, and of the sides that give those same counts and grids it takes the one with the least
largest error. C_dac2 sets int2's unit, because no count below 4 units draws it together with
C_s2 and C_int2 within 0.5 %.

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

## Arrays of the provisional capacitors

The unit, count, area and drawn value come from `make size` on branch mim (issue 10), and the
extracted value from the `mim_cap` bench in `signoff run signoff/cdc.toml` on the same branch, at
tt. Drawn is the count times the unit's value from the kit's figures. Error is the extracted value
against the sized one.

| Cell | Unit (µm) | Units | Grid | Area (µm²) | Sized (pF) | Drawn (pF) | Extracted (pF) | Error | Mismatch (1σ) |
|---|---|---|---|---|---|---|---|---|---|
| `ccds` | 18.205 | 9 | 3 × 3 | 4 083 | 4.5000 | 4.5004 | 4.5099 | +0.22 % | 0.018 % |
| `cint1` | 18.205 | 20 | 4 × 5 | 8 395 | 10.0000 | 10.0009 | 10.0213 | +0.21 % | 0.012 % |
| `cs2` | 5.88 | 19 | 3 × 7, two corners free | 1 423 | 1.0000 | 1.0032 | 1.0096 | +0.96 % | 0.039 % |
| `cdac2` | 5.88 | 4 | 2 × 2 | 418 | 0.2118 | 0.2112 | 0.2125 | +0.37 % | 0.085 % |
| `cint2` | 5.88 | 38 | 5 × 8, two corners free | 2 366 | 2.0000 | 2.0065 | 2.0190 | +0.95 % | 0.028 % |

The five arrays take 16 683 µm² for 17.7 pF. The 5 µm unit of the retired `mimarray` cell would
have taken about 27 000 µm² for 20 pF (design review, row 12).

## Checking the extracted arrays

The `mim_cap` bench drives the top plate of each extracted array at 1 MHz, with the bottom plate
and DUM at ground, and takes the capacitance between the plates from the bottom plate's current.
A second copy of each array, driven from its bottom plate, gives that plate's capacitance to
ground. The bench reads the sized and drawn values from build/benches/mim_arrays.inc, which
`skold build` writes from the sizing, and prints each array's error against its sizing
(`ccds_err_pct` and so on). The stretch rows `mim_ccds` to `mim_cint2` hold it within ±2 % through
a `[[goal]]` each. They are judged at tt only, because the capacitor corners move every MIM by the
same ±10 %, which no ratio of the loop sees.

| Cell | Between the plates, wiring (fF) | TOP to ground (fF) | BOT to ground (fF) |
|---|---|---|---|
| `ccds` | 9.4 | 16.8 | 45.1 |
| `cint1` | 20.4 | 25.3 | 83.8 |
| `cs2` | 6.3 | 7.9 | 16.8 |
| `cdac2` | 1.3 | 3.3 | 6.6 |
| `cint2` | 12.5 | 10.7 | 26.3 |

The wiring is the extracted value less the drawn one, from the same run. It is about 0.2 % of the
18.205 µm arrays and 0.63 % of the 5.88 µm arrays alike, so int2's ratios keep it out. The
bottom plate of `ccds` adds its 45 fF to the parasitic capacitance of DMID.

As a hand check of `cint1`, 20 units of 18.205 µm hold 20 × (1.5 × 18.205² + 0.08 × 36.41) fF,
which is 10.0009 pF. The bench measured 10.0213 pF, so the wiring adds 20.4 fF, equal to the
capacitance between TOP and BOT in Magic's extracted netlist (20.35 fF). The top plate lies over
the bottom plate outside the MIM on 340.6 µm², mostly in the 0.6 µm gaps (measured on the drawn
layers with KLayout). At the 42.7 aF/µm² of Magic's nominal extraction rules for the kit that
gives 14.5 fF, and the fringe at the plates' edges gives the rest.
