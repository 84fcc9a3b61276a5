# Peer geometry against the SG13_dev PCells

skold draws its own sg13_hv_nmos, sg13_hv_pmos and cap_cmim devices rather than placing the kit's
PCells. To catch a device that skold draws wrongly, each of five sizes of every kind is drawn
twice, once by `skold device` and once by the kit's KLayout PCell of the same size (nmosHV,
pmosHV and cmim from the SG13_dev library), and the merged area of every device layer is compared.
A layer that differs on one kind of device is a miss, and each miss must be listed in the pending
list (signoff/pending). This page is written by `make peer`, which you run from the repository
root. It needs target/release/skold, KLayout and the kit, and nothing else.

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

peer: 1 of 15 devices equal on every layer.

| Device | Size | Equal layers | Differing layers |
|---|---|---|---|
| sg13_hv_nmos | W 0.3 µm, L 0.45 µm, ng 1 | Activ, pSD, nSD, NWell | GatPoly, ThickGateOx, Cont, Metal1 |
| sg13_hv_nmos | W 1 µm, L 0.45 µm, ng 1 | Activ, pSD, nSD, NWell | GatPoly, ThickGateOx, Cont, Metal1 |
| sg13_hv_nmos | W 2 µm, L 1 µm, ng 2 | Activ, pSD, nSD, NWell | GatPoly, ThickGateOx, Cont, Metal1 |
| sg13_hv_nmos | W 6 µm, L 0.6 µm, ng 3 | Activ, pSD, nSD, NWell | GatPoly, ThickGateOx, Cont, Metal1 |
| sg13_hv_nmos | W 100 µm, L 10 µm, ng 10 | Activ, pSD, nSD, NWell | GatPoly, ThickGateOx, Cont, Metal1 |
| sg13_hv_pmos | W 0.3 µm, L 0.4 µm, ng 1 | Activ, nSD, NWell | GatPoly, ThickGateOx, pSD, Cont, Metal1 |
| sg13_hv_pmos | W 2 µm, L 0.4 µm, ng 2 | Activ, nSD, NWell | GatPoly, ThickGateOx, pSD, Cont, Metal1 |
| sg13_hv_pmos | W 2 µm, L 1 µm, ng 2 | Activ, nSD, NWell | GatPoly, ThickGateOx, pSD, Cont, Metal1 |
| sg13_hv_pmos | W 6 µm, L 0.6 µm, ng 3 | Activ, nSD, NWell | GatPoly, ThickGateOx, pSD, Cont, Metal1 |
| sg13_hv_pmos | W 100 µm, L 10 µm, ng 10 | Activ, nSD, NWell | GatPoly, ThickGateOx, pSD, Cont, Metal1 |
| cap_cmim | W 1.64 µm, L 1.64 µm | MIM, Vmim, Metal5 | TopMetal1 |
| cap_cmim | W 5 µm, L 5 µm | MIM, Vmim, Metal5, TopMetal1 | none |
| cap_cmim | W 3 µm, L 8 µm | MIM, Vmim, Metal5 | TopMetal1 |
| cap_cmim | W 12.6 µm, L 12.6 µm | MIM, Vmim, Metal5 | TopMetal1 |
| cap_cmim | W 70 µm, L 70 µm | MIM, Vmim, Metal5 | TopMetal1 |

This run passed. skold meets every measured rule at every size, every vertex lies on the grid, every
layer that differs is listed with the rules it follows from, and every peer row of the pending list
has a difference under it.

### sg13_hv_nmos against nmosHV

| Size | Layer | skold (µm²) | PCell (µm²) | XOR (µm²) | Result |
|---|---|---:|---:|---:|---|
| W 0.3 µm, L 0.45 µm, ng 1 | Activ | 0.339000 | 0.339000 | 0.000000 | equal |
| W 0.3 µm, L 0.45 µm, ng 1 | GatPoly | 0.409500 | 0.297000 | 0.112500 | **differs** |
| W 0.3 µm, L 0.45 µm, ng 1 | ThickGateOx | 1.773800 | 2.237800 | 0.738400 | **differs** |
| W 0.3 µm, L 0.45 µm, ng 1 | pSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 0.3 µm, L 0.45 µm, ng 1 | nSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 0.3 µm, L 0.45 µm, ng 1 | NWell | 0.000000 | 0.000000 | 0.000000 | equal |
| W 0.3 µm, L 0.45 µm, ng 1 | Cont | 0.076800 | 0.051200 | 0.025600 | **differs** |
| W 0.3 µm, L 0.45 µm, ng 1 | Metal1 | 0.274050 | 0.096000 | 0.190850 | **differs** |
| W 1 µm, L 0.45 µm, ng 1 | Activ | 1.130000 | 1.130000 | 0.000000 | equal |
| W 1 µm, L 0.45 µm, ng 1 | GatPoly | 0.724500 | 0.612000 | 0.112500 | **differs** |
| W 1 µm, L 0.45 µm, ng 1 | ThickGateOx | 3.040800 | 3.406800 | 0.836400 | **differs** |
| W 1 µm, L 0.45 µm, ng 1 | pSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 1 µm, L 0.45 µm, ng 1 | nSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 1 µm, L 0.45 µm, ng 1 | NWell | 0.000000 | 0.000000 | 0.000000 | equal |
| W 1 µm, L 0.45 µm, ng 1 | Cont | 0.179200 | 0.153600 | 0.038400 | **differs** |
| W 1 µm, L 0.45 µm, ng 1 | Metal1 | 0.636550 | 0.320000 | 0.354950 | **differs** |
| W 2 µm, L 1 µm, ng 2 | Activ | 3.060000 | 3.060000 | 0.000000 | equal |
| W 2 µm, L 1 µm, ng 2 | GatPoly | 3.220000 | 2.720000 | 0.500000 | **differs** |
| W 2 µm, L 1 µm, ng 2 | ThickGateOx | 6.283200 | 7.344000 | 1.531200 | **differs** |
| W 2 µm, L 1 µm, ng 2 | pSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 2 µm, L 1 µm, ng 2 | nSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 2 µm, L 1 µm, ng 2 | NWell | 0.000000 | 0.000000 | 0.000000 | equal |
| W 2 µm, L 1 µm, ng 2 | Cont | 0.281600 | 0.230400 | 0.070400 | **differs** |
| W 2 µm, L 1 µm, ng 2 | Metal1 | 1.000500 | 0.480000 | 0.578100 | **differs** |
| W 6 µm, L 0.6 µm, ng 3 | Activ | 6.480000 | 6.480000 | 0.000000 | equal |
| W 6 µm, L 0.6 µm, ng 3 | GatPoly | 4.698000 | 4.248000 | 0.450000 | **differs** |
| W 6 µm, L 0.6 µm, ng 3 | ThickGateOx | 10.505600 | 11.491200 | 1.736000 | **differs** |
| W 6 µm, L 0.6 µm, ng 3 | pSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 6 µm, L 0.6 µm, ng 3 | nSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 6 µm, L 0.6 µm, ng 3 | NWell | 0.000000 | 0.000000 | 0.000000 | equal |
| W 6 µm, L 0.6 µm, ng 3 | Cont | 0.691200 | 0.614400 | 0.076800 | **differs** |
| W 6 µm, L 0.6 µm, ng 3 | Metal1 | 2.547650 | 1.280000 | 1.318850 | **differs** |
| W 100 µm, L 10 µm, ng 10 | Activ | 1041.000000 | 1041.000000 | 0.000000 | equal |
| W 100 µm, L 10 µm, ng 10 | GatPoly | 1061.000000 | 1036.000000 | 25.000000 | **differs** |
| W 100 µm, L 10 µm, ng 10 | ThickGateOx | 1119.050400 | 1155.225600 | 39.165600 | **differs** |
| W 100 µm, L 10 µm, ng 10 | pSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 100 µm, L 10 µm, ng 10 | nSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 100 µm, L 10 µm, ng 10 | NWell | 0.000000 | 0.000000 | 0.000000 | equal |
| W 100 µm, L 10 µm, ng 10 | Cont | 8.422400 | 8.166400 | 5.008000 | **differs** |
| W 100 µm, L 10 µm, ng 10 | Metal1 | 32.111700 | 17.600000 | 15.286100 | **differs** |

### sg13_hv_pmos against pmosHV

| Size | Layer | skold (µm²) | PCell (µm²) | XOR (µm²) | Result |
|---|---|---:|---:|---:|---|
| W 0.3 µm, L 0.4 µm, ng 1 | Activ | 0.324000 | 0.324000 | 0.000000 | equal |
| W 0.3 µm, L 0.4 µm, ng 1 | GatPoly | 0.364000 | 0.264000 | 0.100000 | **differs** |
| W 0.3 µm, L 0.4 µm, ng 1 | ThickGateOx | 1.724800 | 3.572800 | 1.848000 | **differs** |
| W 0.3 µm, L 0.4 µm, ng 1 | pSD | 2.068000 | 1.584000 | 0.484000 | **differs** |
| W 0.3 µm, L 0.4 µm, ng 1 | nSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 0.3 µm, L 0.4 µm, ng 1 | NWell | 3.572800 | 3.572800 | 0.000000 | equal |
| W 0.3 µm, L 0.4 µm, ng 1 | Cont | 0.076800 | 0.051200 | 0.025600 | **differs** |
| W 0.3 µm, L 0.4 µm, ng 1 | Metal1 | 0.274050 | 0.096000 | 0.190850 | **differs** |
| W 2 µm, L 0.4 µm, ng 2 | Activ | 1.860000 | 1.860000 | 0.000000 | equal |
| W 2 µm, L 0.4 µm, ng 2 | GatPoly | 1.288000 | 1.088000 | 0.200000 | **differs** |
| W 2 µm, L 0.4 µm, ng 2 | ThickGateOx | 4.267200 | 6.944000 | 2.676800 | **differs** |
| W 2 µm, L 0.4 µm, ng 2 | pSD | 4.788000 | 3.996000 | 0.792000 | **differs** |
| W 2 µm, L 0.4 µm, ng 2 | nSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 2 µm, L 0.4 µm, ng 2 | NWell | 6.944000 | 6.944000 | 0.000000 | equal |
| W 2 µm, L 0.4 µm, ng 2 | Cont | 0.281600 | 0.230400 | 0.070400 | **differs** |
| W 2 µm, L 0.4 µm, ng 2 | Metal1 | 1.000500 | 0.480000 | 0.578100 | **differs** |
| W 2 µm, L 1 µm, ng 2 | Activ | 3.060000 | 3.060000 | 0.000000 | equal |
| W 2 µm, L 1 µm, ng 2 | GatPoly | 3.220000 | 2.720000 | 0.500000 | **differs** |
| W 2 µm, L 1 µm, ng 2 | ThickGateOx | 6.283200 | 9.632000 | 3.348800 | **differs** |
| W 2 µm, L 1 µm, ng 2 | pSD | 6.948000 | 6.156000 | 0.792000 | **differs** |
| W 2 µm, L 1 µm, ng 2 | nSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 2 µm, L 1 µm, ng 2 | NWell | 9.632000 | 9.632000 | 0.000000 | equal |
| W 2 µm, L 1 µm, ng 2 | Cont | 0.281600 | 0.230400 | 0.070400 | **differs** |
| W 2 µm, L 1 µm, ng 2 | Metal1 | 1.000500 | 0.480000 | 0.578100 | **differs** |
| W 6 µm, L 0.6 µm, ng 3 | Activ | 6.480000 | 6.480000 | 0.000000 | equal |
| W 6 µm, L 0.6 µm, ng 3 | GatPoly | 4.698000 | 4.248000 | 0.450000 | **differs** |
| W 6 µm, L 0.6 µm, ng 3 | ThickGateOx | 10.505600 | 14.515200 | 4.009600 | **differs** |
| W 6 µm, L 0.6 µm, ng 3 | pSD | 11.312000 | 10.080000 | 1.232000 | **differs** |
| W 6 µm, L 0.6 µm, ng 3 | nSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 6 µm, L 0.6 µm, ng 3 | NWell | 14.515200 | 14.515200 | 0.000000 | equal |
| W 6 µm, L 0.6 µm, ng 3 | Cont | 0.691200 | 0.614400 | 0.076800 | **differs** |
| W 6 µm, L 0.6 µm, ng 3 | Metal1 | 2.547650 | 1.280000 | 1.318850 | **differs** |
| W 100 µm, L 10 µm, ng 10 | Activ | 1041.000000 | 1041.000000 | 0.000000 | equal |
| W 100 µm, L 10 µm, ng 10 | GatPoly | 1061.000000 | 1036.000000 | 25.000000 | **differs** |
| W 100 µm, L 10 µm, ng 10 | ThickGateOx | 1119.050400 | 1184.021600 | 64.971200 | **differs** |
| W 100 µm, L 10 µm, ng 10 | pSD | 1132.920000 | 1128.168000 | 4.752000 | **differs** |
| W 100 µm, L 10 µm, ng 10 | nSD | 0.000000 | 0.000000 | 0.000000 | equal |
| W 100 µm, L 10 µm, ng 10 | NWell | 1184.021600 | 1184.021600 | 0.000000 | equal |
| W 100 µm, L 10 µm, ng 10 | Cont | 8.422400 | 8.166400 | 5.008000 | **differs** |
| W 100 µm, L 10 µm, ng 10 | Metal1 | 32.111700 | 17.600000 | 15.286100 | **differs** |

### cap_cmim against cmim

| Size | Layer | skold (µm²) | PCell (µm²) | XOR (µm²) | Result |
|---|---|---:|---:|---:|---|
| W 1.64 µm, L 1.64 µm | MIM | 2.689600 | 2.689600 | 0.000000 | equal |
| W 1.64 µm, L 1.64 µm | Vmim | 0.176400 | 0.176400 | 0.000000 | equal |
| W 1.64 µm, L 1.64 µm | Metal5 | 8.065600 | 8.065600 | 0.000000 | equal |
| W 1.64 µm, L 1.64 µm | TopMetal1 | 2.822400 | 1.587600 | 1.234800 | **differs** |
| W 5 µm, L 5 µm | MIM | 25.000000 | 25.000000 | 0.000000 | equal |
| W 5 µm, L 5 µm | Vmim | 2.822400 | 2.822400 | 0.000000 | equal |
| W 5 µm, L 5 µm | Metal5 | 38.440000 | 38.440000 | 0.000000 | equal |
| W 5 µm, L 5 µm | TopMetal1 | 25.401600 | 25.401600 | 0.000000 | equal |
| W 3 µm, L 8 µm | MIM | 24.000000 | 24.000000 | 0.000000 | equal |
| W 3 µm, L 8 µm | Vmim | 2.116800 | 2.116800 | 0.000000 | equal |
| W 3 µm, L 8 µm | Metal5 | 38.640000 | 38.640000 | 0.000000 | equal |
| W 3 µm, L 8 µm | TopMetal1 | 24.441600 | 19.051200 | 5.390400 | **differs** |
| W 12.6 µm, L 12.6 µm | MIM | 158.760000 | 158.760000 | 0.000000 | equal |
| W 12.6 µm, L 12.6 µm | Vmim | 17.640000 | 17.640000 | 0.000000 | equal |
| W 12.6 µm, L 12.6 µm | Metal5 | 190.440000 | 190.440000 | 0.000000 | equal |
| W 12.6 µm, L 12.6 µm | TopMetal1 | 159.769600 | 158.760000 | 1.009600 | **differs** |
| W 70 µm, L 70 µm | MIM | 4900.000000 | 4900.000000 | 0.000000 | equal |
| W 70 µm, L 70 µm | Vmim | 533.610000 | 533.610000 | 0.000000 | equal |
| W 70 µm, L 70 µm | Metal5 | 5069.440000 | 5069.440000 | 0.000000 | equal |
| W 70 µm, L 70 µm | TopMetal1 | 4905.601600 | 4802.490000 | 103.111600 | **differs** |

## Differences

Each layer that differs on one kind of device is described once, at its size with the largest
relative difference. The rule figures come from single-rule measurements with klayout.db on the
bare devices (listed under "Rule measurements" below). They are not the kit's DRC run, and they
show only whether a difference follows from a rule that skold meets and the PCell breaks.

### sg13_hv_nmos GatPoly

GatPoly differs on 5 of 5 sizes. The largest relative difference is at W 0.3 µm, L 0.45 µm, ng 1,
with 0.409500 µm² from skold against 0.297000 µm² from nmosHV.

At that size skold draws 1 shape spanning y = -180 to 730 nm, where the Activ spans y = 0 to 300 nm.
The PCell draws 1 shape spanning y = -180 to 480 nm, where the Activ spans y = 0 to 300 nm.

No rule was measured on this layer, so the difference is counted as a drawing choice. It is listed
as `skold:miss:peer_nmos_gatpoly`.

### sg13_hv_nmos ThickGateOx

ThickGateOx differs on 5 of 5 sizes. The largest relative difference is at W 0.3 µm, L 0.45 µm, ng
1, with 1.773800 µm² from skold against 2.237800 µm² from nmosHV.

At that size skold draws 1 shape with its edges +340 nm from the Activ edges on every side (positive
outward). The PCell draws 1 shape with its edges +270 nm from the Activ edges at the left and right
and +520 nm at the bottom and top (positive outward).

Both meet TGO.a and TGO.c at every size, so the difference is a drawing choice. It is listed as
`skold:miss:peer_nmos_thickgateox`.

### sg13_hv_nmos Cont

Cont differs on 5 of 5 sizes. The largest relative difference is at W 0.3 µm, L 0.45 µm, ng 1, with
0.076800 µm² from skold against 0.051200 µm² from nmosHV.

At that size skold draws 3 shapes spanning y = 70 to 660 nm, where the Activ spans y = 0 to 300 nm.
The PCell draws 2 shapes spanning y = 70 to 230 nm, where the Activ spans y = 0 to 300 nm. Off the
Activ, skold has 1 contact and the PCell 0.

No rule was measured on this layer, so the difference is counted as a drawing choice. It is listed
as `skold:miss:peer_nmos_cont`.

### sg13_hv_nmos Metal1

Metal1 differs on 5 of 5 sizes. The largest relative difference is at W 0.3 µm, L 0.45 µm, ng 1,
with 0.274050 µm² from skold against 0.096000 µm² from nmosHV.

At that size skold draws 3 shapes spanning y = -35 to 765 nm, where the Activ spans y = 0 to 300 nm.
The PCell draws 2 shapes spanning y = 0 to 300 nm, where the Activ spans y = 0 to 300 nm. The
narrowest Metal1 shape is 290 nm across in skold's drawing and 160 nm in the PCell's, and the
smallest Metal1 islands are 0.091350 µm² and 0.048000 µm².

At W 0.3 µm, L 0.45 µm, ng 1 the difference follows from M1.d (0.09 µm², SG13G2 layout rules,
section 5.16), which skold meets and the PCell breaks. Where else it differs (4 sizes), both meet
M1.a and M1.d, and the difference is a drawing choice there. It is listed as
`skold:miss:peer_nmos_metal1`.

### sg13_hv_pmos GatPoly

GatPoly differs on 5 of 5 sizes. The largest relative difference is at W 0.3 µm, L 0.4 µm, ng 1,
with 0.364000 µm² from skold against 0.264000 µm² from pmosHV.

At that size skold draws 1 shape spanning y = -180 to 730 nm, where the Activ spans y = 0 to 300 nm.
The PCell draws 1 shape spanning y = -180 to 480 nm, where the Activ spans y = 0 to 300 nm.

No rule was measured on this layer, so the difference is counted as a drawing choice. It is listed
as `skold:miss:peer_pmos_gatpoly`.

### sg13_hv_pmos ThickGateOx

ThickGateOx differs on 5 of 5 sizes. The largest relative difference is at W 0.3 µm, L 0.4 µm, ng 1,
with 1.724800 µm² from skold against 3.572800 µm² from pmosHV.

At that size skold draws 1 shape with its edges +340 nm from the Activ edges on every side (positive
outward). The PCell draws 1 shape with its edges +620 nm from the Activ edges on every side
(positive outward).

Both meet TGO.a and TGO.c at every size, so the difference is a drawing choice. It is listed as
`skold:miss:peer_pmos_thickgateox`.

### sg13_hv_pmos pSD

pSD differs on 5 of 5 sizes. The largest relative difference is at W 0.3 µm, L 0.4 µm, ng 1, with
2.068000 µm² from skold against 1.584000 µm² from pmosHV.

At that size skold draws 1 shape with its edges +400 nm from the Activ edges on every side (positive
outward). The PCell draws 1 shape with its edges +180 nm from the Activ edges at the left and right
and +400 nm at the bottom and top (positive outward).

Both meet pSD.c and pSD.i1 at every size, so the difference is a drawing choice. It is listed as
`skold:miss:peer_pmos_psd`.

### sg13_hv_pmos Cont

Cont differs on 5 of 5 sizes. The largest relative difference is at W 0.3 µm, L 0.4 µm, ng 1, with
0.076800 µm² from skold against 0.051200 µm² from pmosHV.

At that size skold draws 3 shapes spanning y = 70 to 660 nm, where the Activ spans y = 0 to 300 nm.
The PCell draws 2 shapes spanning y = 70 to 230 nm, where the Activ spans y = 0 to 300 nm. Off the
Activ, skold has 1 contact and the PCell 0.

No rule was measured on this layer, so the difference is counted as a drawing choice. It is listed
as `skold:miss:peer_pmos_cont`.

### sg13_hv_pmos Metal1

Metal1 differs on 5 of 5 sizes. The largest relative difference is at W 0.3 µm, L 0.4 µm, ng 1, with
0.274050 µm² from skold against 0.096000 µm² from pmosHV.

At that size skold draws 3 shapes spanning y = -35 to 765 nm, where the Activ spans y = 0 to 300 nm.
The PCell draws 2 shapes spanning y = 0 to 300 nm, where the Activ spans y = 0 to 300 nm. The
narrowest Metal1 shape is 290 nm across in skold's drawing and 160 nm in the PCell's, and the
smallest Metal1 islands are 0.091350 µm² and 0.048000 µm².

At W 0.3 µm, L 0.4 µm, ng 1 the difference follows from M1.d (0.09 µm², SG13G2 layout rules, section
5.16), which skold meets and the PCell breaks. Where else it differs (4 sizes), both meet M1.a and
M1.d, and the difference is a drawing choice there. It is listed as `skold:miss:peer_pmos_metal1`.

### cap_cmim TopMetal1

TopMetal1 differs on 4 of 5 sizes. The largest relative difference is at W 1.64 µm, L 1.64 µm, with
2.822400 µm² from skold against 1.587600 µm² from cmim.

At that size skold draws 1 shape with its edges +20 nm from the MIM edges on every side (positive
outward). The PCell draws 1 shape with its edges -190 nm from the MIM edges on every side (positive
outward).

At W 1.64 µm, L 1.64 µm the difference follows from TM1.a (1.64 µm, SG13G2 layout rules, section
5.22), which skold meets and the PCell breaks. Where else it differs (3 sizes), both meet TV1.d and
TM1.a, and the difference is a drawing choice there. It is listed as
`skold:miss:peer_cmim_topmetal1`.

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
