# Peer geometry against the SG13_dev PCells

skold draws its own sg13_hv_nmos, sg13_hv_pmos and cap_cmim devices rather than placing the kit's
PCells. To catch a device that skold draws wrongly, each of five sizes of every kind is drawn
twice, once by `skold device` and once by the kit's KLayout PCell of the same size (nmosHV,
pmosHV and cmim from the SG13_dev library), and the merged area of every device layer is compared.
A layer that differs on one kind of device is a miss, and each miss must be listed in the pending
list (signoff/pending). `make peer` writes this page into build/doc/, and `make reports` copies it
here. signoff compares the copy with each fresh build, so a page that no longer matches skold's
drawing fails. The run needs target/release/skold, KLayout and the kit, and nothing else.

## How the areas are compared

The MOS devices are compared on Activ 1/0, GatPoly 5/0, ThickGateOx 44/0, pSD 14/0, nSD 7/0, NWell
31/0, Cont 6/0 and Metal1 8/0, and the MIM capacitors on MIM 36/0, Vmim 129/0, Metal5 67/0 and
TopMetal1 126/0. The PCell's pin, text and marker layers are not compared. Neither drawing has ties
or a guard ring (the skold architecture, section 6, compares those apart from the device). Neither
draws nSD either, because the n+ implant is implied wherever pSD is absent.

W is the total width over all fingers on both sides, and the PCell's `w` is the same total, as its
drawn Activ shows. Before a size is compared, both drawings must have a gate area (GatPoly AND
Activ) of exactly W·L, or a MIM area of exactly W·L for cmim. A drawing that fails this, or any tool
or file that fails, leaves the size "not compared".

Areas are whole nm² (the database unit is 1 nm) of the merged shapes of one layer, and two areas are
equal only when they are identical. Every vertex of both drawings lies on the 5 nm grid, as the run
checks, so moving one edge of length E by one grid step changes an area by 5·E nm², never less than
25 nm², and no difference of a grid step can be rounded away. Equal areas need not be equal shapes,
so the tables also give the area of the XOR of the two layers after the Activ (or MIM) of both
drawings is brought to the same corner. The top cells that skold wrote are `device` (cap_cmim),
`device` (sg13_hv_nmos) and `device` (sg13_hv_pmos).

## When the run fails

`make peer` writes this page and then exits non-zero when one of these holds:

- A size is not compared.
- skold's drawing breaks a rule of the table under "Rule measurements" at any size.
- A vertex of either drawing lies off the grid.
- A layer differs on a kind of device and the pending list has no row
  `skold:miss:peer_KIND_LAYER` for it (for example `skold:miss:peer_nmos_metal1`).
- The difference follows from a rule that skold meets and the PCell breaks, and its row does not
  name that rule.
- A `skold:miss:peer_` row is listed under which nothing differs.

The rule values and the grid are read from `skold rules`, the table that skold draws to. The run
fails before it draws anything when that table cannot be read, lacks a rule, or when the pending
list is missing or unreadable.

## Results

peer: 12 of 15 devices equal on every layer.

| Device | Size | Equal layers | Differing layers |
|---|---|---|---|
| sg13_hv_nmos | W 0.3 µm, L 0.45 µm, ng 1 | Activ, GatPoly, ThickGateOx, pSD, nSD, NWell, Cont | Metal1 |
| sg13_hv_nmos | W 1 µm, L 0.45 µm, ng 1 | Activ, GatPoly, ThickGateOx, pSD, nSD, NWell, Cont, Metal1 | none |
| sg13_hv_nmos | W 2 µm, L 1 µm, ng 2 | Activ, GatPoly, ThickGateOx, pSD, nSD, NWell, Cont, Metal1 | none |
| sg13_hv_nmos | W 6 µm, L 0.6 µm, ng 3 | Activ, GatPoly, ThickGateOx, pSD, nSD, NWell, Cont, Metal1 | none |
| sg13_hv_nmos | W 100 µm, L 10 µm, ng 10 | Activ, GatPoly, ThickGateOx, pSD, nSD, NWell, Cont, Metal1 | none |
| sg13_hv_pmos | W 0.3 µm, L 0.4 µm, ng 1 | Activ, GatPoly, ThickGateOx, pSD, nSD, NWell, Cont | Metal1 |
| sg13_hv_pmos | W 2 µm, L 0.4 µm, ng 2 | Activ, GatPoly, ThickGateOx, pSD, nSD, NWell, Cont, Metal1 | none |
| sg13_hv_pmos | W 2 µm, L 1 µm, ng 2 | Activ, GatPoly, ThickGateOx, pSD, nSD, NWell, Cont, Metal1 | none |
| sg13_hv_pmos | W 6 µm, L 0.6 µm, ng 3 | Activ, GatPoly, ThickGateOx, pSD, nSD, NWell, Cont, Metal1 | none |
| sg13_hv_pmos | W 100 µm, L 10 µm, ng 10 | Activ, GatPoly, ThickGateOx, pSD, nSD, NWell, Cont, Metal1 | none |
| cap_cmim | W 1.64 µm, L 1.64 µm | MIM, Vmim, Metal5 | TopMetal1 |
| cap_cmim | W 5 µm, L 5 µm | MIM, Vmim, Metal5, TopMetal1 | none |
| cap_cmim | W 3 µm, L 8 µm | MIM, Vmim, Metal5, TopMetal1 | none |
| cap_cmim | W 12.6 µm, L 12.6 µm | MIM, Vmim, Metal5, TopMetal1 | none |
| cap_cmim | W 70 µm, L 70 µm | MIM, Vmim, Metal5, TopMetal1 | none |

This run passed. skold meets every measured rule at every size, every vertex lies on the grid, every
layer that differs is listed with the rules it follows from, and every peer row of the pending list
has a difference under it.

### sg13_hv_nmos against nmosHV

| Size | Layer | skold (µm²) | PCell (µm²) | XOR (µm²) | Result |
|---|---|---:|---:|---:|---|
| W 0.3 µm, L 0.45 µm, ng 1 | Activ | 0.339000 | 0.339000 | 0.000000 | equal |
| W 0.3 µm, L 0.45 µm, ng 1 | GatPoly | 0.297000 | 0.297000 | 0.000000 | equal |
| W 0.3 µm, L 0.45 µm, ng 1 | ThickGateOx | 2.237800 | 2.237800 | 0.000000 | equal |
| W 0.3 µm, L 0.45 µm, ng 1 | pSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 0.3 µm, L 0.45 µm, ng 1 | nSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 0.3 µm, L 0.45 µm, ng 1 | NWell | 0.000000 | 0.000000 | 0.000000 | equal |
| W 0.3 µm, L 0.45 µm, ng 1 | Cont | 0.051200 | 0.051200 | 0.000000 | equal |
| W 0.3 µm, L 0.45 µm, ng 1 | Metal1 | 0.180800 | 0.096000 | 0.084800 | **differs** |
| W 1 µm, L 0.45 µm, ng 1 | Activ | 1.130000 | 1.130000 | 0.000000 | equal |
| W 1 µm, L 0.45 µm, ng 1 | GatPoly | 0.612000 | 0.612000 | 0.000000 | equal |
| W 1 µm, L 0.45 µm, ng 1 | ThickGateOx | 3.406800 | 3.406800 | 0.000000 | equal |
| W 1 µm, L 0.45 µm, ng 1 | pSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 1 µm, L 0.45 µm, ng 1 | nSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 1 µm, L 0.45 µm, ng 1 | NWell | 0.000000 | 0.000000 | 0.000000 | equal |
| W 1 µm, L 0.45 µm, ng 1 | Cont | 0.153600 | 0.153600 | 0.000000 | equal |
| W 1 µm, L 0.45 µm, ng 1 | Metal1 | 0.320000 | 0.320000 | 0.000000 | equal |
| W 2 µm, L 1 µm, ng 2 | Activ | 3.060000 | 3.060000 | 0.000000 | equal |
| W 2 µm, L 1 µm, ng 2 | GatPoly | 2.720000 | 2.720000 | 0.000000 | equal |
| W 2 µm, L 1 µm, ng 2 | ThickGateOx | 7.344000 | 7.344000 | 0.000000 | equal |
| W 2 µm, L 1 µm, ng 2 | pSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 2 µm, L 1 µm, ng 2 | nSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 2 µm, L 1 µm, ng 2 | NWell | 0.000000 | 0.000000 | 0.000000 | equal |
| W 2 µm, L 1 µm, ng 2 | Cont | 0.230400 | 0.230400 | 0.000000 | equal |
| W 2 µm, L 1 µm, ng 2 | Metal1 | 0.480000 | 0.480000 | 0.000000 | equal |
| W 6 µm, L 0.6 µm, ng 3 | Activ | 6.480000 | 6.480000 | 0.000000 | equal |
| W 6 µm, L 0.6 µm, ng 3 | GatPoly | 4.248000 | 4.248000 | 0.000000 | equal |
| W 6 µm, L 0.6 µm, ng 3 | ThickGateOx | 11.491200 | 11.491200 | 0.000000 | equal |
| W 6 µm, L 0.6 µm, ng 3 | pSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 6 µm, L 0.6 µm, ng 3 | nSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 6 µm, L 0.6 µm, ng 3 | NWell | 0.000000 | 0.000000 | 0.000000 | equal |
| W 6 µm, L 0.6 µm, ng 3 | Cont | 0.614400 | 0.614400 | 0.000000 | equal |
| W 6 µm, L 0.6 µm, ng 3 | Metal1 | 1.280000 | 1.280000 | 0.000000 | equal |
| W 100 µm, L 10 µm, ng 10 | Activ | 1041.000000 | 1041.000000 | 0.000000 | equal |
| W 100 µm, L 10 µm, ng 10 | GatPoly | 1036.000000 | 1036.000000 | 0.000000 | equal |
| W 100 µm, L 10 µm, ng 10 | ThickGateOx | 1155.225600 | 1155.225600 | 0.000000 | equal |
| W 100 µm, L 10 µm, ng 10 | pSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 100 µm, L 10 µm, ng 10 | nSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 100 µm, L 10 µm, ng 10 | NWell | 0.000000 | 0.000000 | 0.000000 | equal |
| W 100 µm, L 10 µm, ng 10 | Cont | 8.166400 | 8.166400 | 0.000000 | equal |
| W 100 µm, L 10 µm, ng 10 | Metal1 | 17.600000 | 17.600000 | 0.000000 | equal |

### sg13_hv_pmos against pmosHV

| Size | Layer | skold (µm²) | PCell (µm²) | XOR (µm²) | Result |
|---|---|---:|---:|---:|---|
| W 0.3 µm, L 0.4 µm, ng 1 | Activ | 0.324000 | 0.324000 | 0.000000 | equal |
| W 0.3 µm, L 0.4 µm, ng 1 | GatPoly | 0.264000 | 0.264000 | 0.000000 | equal |
| W 0.3 µm, L 0.4 µm, ng 1 | ThickGateOx | 3.572800 | 3.572800 | 0.000000 | equal |
| W 0.3 µm, L 0.4 µm, ng 1 | pSD | 1.584000 | 1.584000 | 0.000000 | equal |
| W 0.3 µm, L 0.4 µm, ng 1 | nSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 0.3 µm, L 0.4 µm, ng 1 | NWell | 3.572800 | 3.572800 | 0.000000 | equal |
| W 0.3 µm, L 0.4 µm, ng 1 | Cont | 0.051200 | 0.051200 | 0.000000 | equal |
| W 0.3 µm, L 0.4 µm, ng 1 | Metal1 | 0.180800 | 0.096000 | 0.084800 | **differs** |
| W 2 µm, L 0.4 µm, ng 2 | Activ | 1.860000 | 1.860000 | 0.000000 | equal |
| W 2 µm, L 0.4 µm, ng 2 | GatPoly | 1.088000 | 1.088000 | 0.000000 | equal |
| W 2 µm, L 0.4 µm, ng 2 | ThickGateOx | 6.944000 | 6.944000 | 0.000000 | equal |
| W 2 µm, L 0.4 µm, ng 2 | pSD | 3.996000 | 3.996000 | 0.000000 | equal |
| W 2 µm, L 0.4 µm, ng 2 | nSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 2 µm, L 0.4 µm, ng 2 | NWell | 6.944000 | 6.944000 | 0.000000 | equal |
| W 2 µm, L 0.4 µm, ng 2 | Cont | 0.230400 | 0.230400 | 0.000000 | equal |
| W 2 µm, L 0.4 µm, ng 2 | Metal1 | 0.480000 | 0.480000 | 0.000000 | equal |
| W 2 µm, L 1 µm, ng 2 | Activ | 3.060000 | 3.060000 | 0.000000 | equal |
| W 2 µm, L 1 µm, ng 2 | GatPoly | 2.720000 | 2.720000 | 0.000000 | equal |
| W 2 µm, L 1 µm, ng 2 | ThickGateOx | 9.632000 | 9.632000 | 0.000000 | equal |
| W 2 µm, L 1 µm, ng 2 | pSD | 6.156000 | 6.156000 | 0.000000 | equal |
| W 2 µm, L 1 µm, ng 2 | nSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 2 µm, L 1 µm, ng 2 | NWell | 9.632000 | 9.632000 | 0.000000 | equal |
| W 2 µm, L 1 µm, ng 2 | Cont | 0.230400 | 0.230400 | 0.000000 | equal |
| W 2 µm, L 1 µm, ng 2 | Metal1 | 0.480000 | 0.480000 | 0.000000 | equal |
| W 6 µm, L 0.6 µm, ng 3 | Activ | 6.480000 | 6.480000 | 0.000000 | equal |
| W 6 µm, L 0.6 µm, ng 3 | GatPoly | 4.248000 | 4.248000 | 0.000000 | equal |
| W 6 µm, L 0.6 µm, ng 3 | ThickGateOx | 14.515200 | 14.515200 | 0.000000 | equal |
| W 6 µm, L 0.6 µm, ng 3 | pSD | 10.080000 | 10.080000 | 0.000000 | equal |
| W 6 µm, L 0.6 µm, ng 3 | nSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 6 µm, L 0.6 µm, ng 3 | NWell | 14.515200 | 14.515200 | 0.000000 | equal |
| W 6 µm, L 0.6 µm, ng 3 | Cont | 0.614400 | 0.614400 | 0.000000 | equal |
| W 6 µm, L 0.6 µm, ng 3 | Metal1 | 1.280000 | 1.280000 | 0.000000 | equal |
| W 100 µm, L 10 µm, ng 10 | Activ | 1041.000000 | 1041.000000 | 0.000000 | equal |
| W 100 µm, L 10 µm, ng 10 | GatPoly | 1036.000000 | 1036.000000 | 0.000000 | equal |
| W 100 µm, L 10 µm, ng 10 | ThickGateOx | 1184.021600 | 1184.021600 | 0.000000 | equal |
| W 100 µm, L 10 µm, ng 10 | pSD | 1128.168000 | 1128.168000 | 0.000000 | equal |
| W 100 µm, L 10 µm, ng 10 | nSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 100 µm, L 10 µm, ng 10 | NWell | 1184.021600 | 1184.021600 | 0.000000 | equal |
| W 100 µm, L 10 µm, ng 10 | Cont | 8.166400 | 8.166400 | 0.000000 | equal |
| W 100 µm, L 10 µm, ng 10 | Metal1 | 17.600000 | 17.600000 | 0.000000 | equal |

### cap_cmim against cmim

| Size | Layer | skold (µm²) | PCell (µm²) | XOR (µm²) | Result |
|---|---|---:|---:|---:|---|
| W 1.64 µm, L 1.64 µm | MIM | 2.689600 | 2.689600 | 0.000000 | equal |
| W 1.64 µm, L 1.64 µm | Vmim | 0.176400 | 0.176400 | 0.000000 | equal |
| W 1.64 µm, L 1.64 µm | Metal5 | 8.065600 | 8.065600 | 0.000000 | equal |
| W 1.64 µm, L 1.64 µm | TopMetal1 | 2.689600 | 1.587600 | 1.102000 | **differs** |
| W 5 µm, L 5 µm | MIM | 25.000000 | 25.000000 | 0.000000 | equal |
| W 5 µm, L 5 µm | Vmim | 2.822400 | 2.822400 | 0.000000 | equal |
| W 5 µm, L 5 µm | Metal5 | 38.440000 | 38.440000 | 0.000000 | equal |
| W 5 µm, L 5 µm | TopMetal1 | 25.401600 | 25.401600 | 0.000000 | equal |
| W 3 µm, L 8 µm | MIM | 24.000000 | 24.000000 | 0.000000 | equal |
| W 3 µm, L 8 µm | Vmim | 2.116800 | 2.116800 | 0.000000 | equal |
| W 3 µm, L 8 µm | Metal5 | 38.640000 | 38.640000 | 0.000000 | equal |
| W 3 µm, L 8 µm | TopMetal1 | 19.051200 | 19.051200 | 0.000000 | equal |
| W 12.6 µm, L 12.6 µm | MIM | 158.760000 | 158.760000 | 0.000000 | equal |
| W 12.6 µm, L 12.6 µm | Vmim | 17.640000 | 17.640000 | 0.000000 | equal |
| W 12.6 µm, L 12.6 µm | Metal5 | 190.440000 | 190.440000 | 0.000000 | equal |
| W 12.6 µm, L 12.6 µm | TopMetal1 | 158.760000 | 158.760000 | 0.000000 | equal |
| W 70 µm, L 70 µm | MIM | 4900.000000 | 4900.000000 | 0.000000 | equal |
| W 70 µm, L 70 µm | Vmim | 533.610000 | 533.610000 | 0.000000 | equal |
| W 70 µm, L 70 µm | Metal5 | 5069.440000 | 5069.440000 | 0.000000 | equal |
| W 70 µm, L 70 µm | TopMetal1 | 4802.490000 | 4802.490000 | 0.000000 | equal |

## Differences

Each layer that differs on one kind of device is described once, at its size with the largest
relative difference. The rule figures come from single-rule measurements with klayout.db on the
bare devices (listed under "Rule measurements" below). They are not the kit's DRC run, and they
show only whether a difference follows from a rule that skold meets and the PCell breaks.

### sg13_hv_nmos Metal1

Metal1 differs on 1 of 5 sizes. The largest relative difference is at W 0.3 µm, L 0.45 µm, ng 1,
with 0.180800 µm² from skold against 0.096000 µm² from nmosHV.

At that size skold draws 2 shapes spanning y = -265 to 300 nm, where the Activ spans y = 0 to 300
nm. The PCell draws 2 shapes spanning y = 0 to 300 nm, where the Activ spans y = 0 to 300 nm. The
narrowest Metal1 shape is 160 nm across in skold's drawing and 160 nm in the PCell's, and the
smallest Metal1 islands are 0.090400 µm² and 0.048000 µm².

At W 0.3 µm, L 0.45 µm, ng 1 the difference follows from M1.d (0.09 µm², SG13G2 layout rules,
section 5.16), which skold meets and the PCell breaks. It is listed as
`skold:miss:peer_nmos_metal1`.

### sg13_hv_pmos Metal1

Metal1 differs on 1 of 5 sizes. The largest relative difference is at W 0.3 µm, L 0.4 µm, ng 1, with
0.180800 µm² from skold against 0.096000 µm² from pmosHV.

At that size skold draws 2 shapes spanning y = -265 to 300 nm, where the Activ spans y = 0 to 300
nm. The PCell draws 2 shapes spanning y = 0 to 300 nm, where the Activ spans y = 0 to 300 nm. The
narrowest Metal1 shape is 160 nm across in skold's drawing and 160 nm in the PCell's, and the
smallest Metal1 islands are 0.090400 µm² and 0.048000 µm².

At W 0.3 µm, L 0.4 µm, ng 1 the difference follows from M1.d (0.09 µm², SG13G2 layout rules, section
5.16), which skold meets and the PCell breaks. It is listed as `skold:miss:peer_pmos_metal1`.

### cap_cmim TopMetal1

TopMetal1 differs on 1 of 5 sizes. The largest relative difference is at W 1.64 µm, L 1.64 µm, with
2.689600 µm² from skold against 1.587600 µm² from cmim.

At that size skold draws 1 shape with its edges +0 nm from the MIM edges on every side (positive
outward). The PCell draws 1 shape with its edges -190 nm from the MIM edges on every side (positive
outward).

At W 1.64 µm, L 1.64 µm the difference follows from TM1.a (1.64 µm, SG13G2 layout rules, section
5.22), which skold meets and the PCell breaks. It is listed as `skold:miss:peer_cmim_topmetal1`.

## Rule measurements

A size meets a rule when the measurement finds no fault on it. Vmim is measured under the TopVia1
rules, because it takes the place of TopVia1 inside a MIM device (SG13G2 layout rules, section 6.11).

| Rule | Value | Section | Measured | Devices | skold meets | PCell meets |
|---|---|---|---|---|---:|---:|
| TGO.a | 0.27 µm | 5.7 | ThickGateOx enclosure of Activ | sg13_hv_nmos | 5 of 5 | 5 of 5 |
| TGO.a | 0.27 µm | 5.7 | ThickGateOx enclosure of Activ | sg13_hv_pmos | 5 of 5 | 5 of 5 |
| TGO.c | 0.34 µm | 5.7 | ThickGateOx enclosure of the gate (GatPoly AND Activ) | sg13_hv_nmos | 5 of 5 | 5 of 5 |
| TGO.c | 0.34 µm | 5.7 | ThickGateOx enclosure of the gate (GatPoly AND Activ) | sg13_hv_pmos | 5 of 5 | 5 of 5 |
| pSD.c | 0.18 µm | 5.10 | pSD enclosure of Activ | sg13_hv_pmos | 5 of 5 | 5 of 5 |
| pSD.i1 | 0.40 µm | 5.10 | pSD enclosure of the gate | sg13_hv_pmos | 5 of 5 | 5 of 5 |
| NW.c1 | 0.62 µm | 5.1 | NWell enclosure of Activ | sg13_hv_pmos | 5 of 5 | 5 of 5 |
| M1.a | 0.16 µm | 5.16 | Metal1 width | sg13_hv_nmos | 5 of 5 | 5 of 5 |
| M1.a | 0.16 µm | 5.16 | Metal1 width | sg13_hv_pmos | 5 of 5 | 5 of 5 |
| M1.d | 0.09 µm² | 5.16 | area of each Metal1 island | sg13_hv_nmos | 5 of 5 | 4 of 5 |
| M1.d | 0.09 µm² | 5.16 | area of each Metal1 island | sg13_hv_pmos | 5 of 5 | 4 of 5 |
| MIM.c | 0.60 µm | 6.11 | Metal5 enclosure of MIM | cap_cmim | 5 of 5 | 5 of 5 |
| MIM.d | 0.36 µm | 6.11 | MIM enclosure of Vmim | cap_cmim | 5 of 5 | 5 of 5 |
| TV1.d | 0.42 µm | 5.21 | TopMetal1 enclosure of Vmim | cap_cmim | 5 of 5 | 5 of 5 |
| TM1.a | 1.64 µm | 5.22 | TopMetal1 width | cap_cmim | 5 of 5 | 4 of 5 |
