# Bias points of the gm/ID agreement check
# Weak, moderate and strong inversion, short and long channels, points between the
# table's grid lines and finger widths of 1 and 5 um, for each device.

[[point]]
device = "nmos"
gm_id = 20.0
id_ua = 1.25
l_um = 1.0
vds = 1.7
vsb = 0.0
finger_um = 1.0

[[point]]
device = "nmos"
gm_id = 22.0
id_ua = 1.0
l_um = 4.0
vds = 1.3
vsb = 0.3
finger_um = 2.0

[[point]]
device = "nmos"
gm_id = 15.0
id_ua = 12.5
l_um = 0.45
vds = 1.65
vsb = 0.0
finger_um = 1.0

[[point]]
device = "nmos"
gm_id = 12.0
id_ua = 4.0
l_um = 0.7
vds = 2.1
vsb = 0.9
finger_um = 5.0

[[point]]
device = "nmos"
gm_id = 12.0
id_ua = 10.0
l_um = 2.5
vds = 0.9
vsb = 0.0
finger_um = 1.5

[[point]]
device = "nmos"
gm_id = 10.0
id_ua = 2.0
l_um = 8.0
vds = 1.7
vsb = 1.2
finger_um = 1.0

[[point]]
device = "nmos"
gm_id = 8.0
id_ua = 20.0
l_um = 1.2
vds = 2.5
vsb = 0.0
finger_um = 5.0

[[point]]
device = "nmos"
gm_id = 6.0
id_ua = 50.0
l_um = 0.45
vds = 3.3
vsb = 0.0
finger_um = 2.0

[[point]]
device = "nmos"
gm_id = 5.0
id_ua = 30.0
l_um = 3.5
vds = 1.7
vsb = 1.5
finger_um = 5.0

[[point]]
device = "nmos"
gm_id = 18.0
id_ua = 2.0
l_um = 1.8
vds = 0.5
vsb = 0.6
finger_um = 3.0

[[point]]
device = "nmos"
gm_id = 14.0
id_ua = 8.0
l_um = 6.0
vds = 2.9
vsb = 0.0
finger_um = 1.0

[[point]]
device = "nmos"
gm_id = 9.0
id_ua = 37.5
l_um = 0.9
vds = 1.1
vsb = 0.4
finger_um = 4.0

[[point]]
device = "pmos"
gm_id = 17.0
id_ua = 1.25
l_um = 1.0
vds = 1.7
vsb = 0.0
finger_um = 1.0

[[point]]
device = "pmos"
gm_id = 18.0
id_ua = 1.0
l_um = 4.0
vds = 1.3
vsb = 0.3
finger_um = 2.0

[[point]]
device = "pmos"
gm_id = 15.0
id_ua = 18.75
l_um = 0.4
vds = 1.65
vsb = 0.0
finger_um = 1.0

[[point]]
device = "pmos"
gm_id = 12.0
id_ua = 4.0
l_um = 0.7
vds = 2.1
vsb = 0.9
finger_um = 5.0

[[point]]
device = "pmos"
gm_id = 12.0
id_ua = 5.0
l_um = 2.5
vds = 0.9
vsb = 0.0
finger_um = 1.5

[[point]]
device = "pmos"
gm_id = 10.0
id_ua = 1.0
l_um = 8.0
vds = 1.7
vsb = 1.2
finger_um = 1.0

[[point]]
device = "pmos"
gm_id = 8.0
id_ua = 10.0
l_um = 1.2
vds = 2.5
vsb = 0.0
finger_um = 5.0

[[point]]
device = "pmos"
gm_id = 6.0
id_ua = 20.0
l_um = 0.4
vds = 3.3
vsb = 0.0
finger_um = 2.0

[[point]]
device = "pmos"
gm_id = 5.0
id_ua = 10.0
l_um = 3.5
vds = 1.7
vsb = 1.5
finger_um = 5.0

[[point]]
device = "pmos"
gm_id = 18.0
id_ua = 1.0
l_um = 1.8
vds = 0.5
vsb = 0.6
finger_um = 3.0

[[point]]
device = "pmos"
gm_id = 14.0
id_ua = 4.0
l_um = 6.0
vds = 2.9
vsb = 0.0
finger_um = 1.0

[[point]]
device = "pmos"
gm_id = 9.0
id_ua = 8.0
l_um = 0.9
vds = 1.1
vsb = 0.4
finger_um = 4.0

# Points 25 to 32, point k = 0 to 7 of this group: nmos for even k, pmos for odd k;
# gm/ID = 15.5 + 0.5k; VSB = 0.1 + 0.2k, between the sweeps of any VSB grid in 0.2 V or 0.6 V
# steps; L the geometric mean of the swept lengths around gap 3k mod 8, to 10 nm; VDS the
# middle of a VDS gap above 0.45 V, falling as VSB rises so that VDS + VSB stays at or below
# 3.2 V; fingers of 1, 2, 5, 1.5, 3, 4, 2.5 and 1.25 um; ID four fingers of the tt table's
# current density at the point, to two significant figures.

[[point]]
device = "nmos"
gm_id = 15.5
id_ua = 6.5
l_um = 0.52
vds = 3.1
vsb = 0.1
finger_um = 1.0

[[point]]
device = "pmos"
gm_id = 16.0
id_ua = 0.75
l_um = 1.22
vds = 2.7
vsb = 0.3
finger_um = 2.0

[[point]]
device = "nmos"
gm_id = 16.5
id_ua = 1.6
l_um = 3.87
vds = 2.3
vsb = 0.5
finger_um = 5.0

[[point]]
device = "pmos"
gm_id = 17.0
id_ua = 0.9
l_um = 0.69
vds = 1.9
vsb = 0.7
finger_um = 1.5

[[point]]
device = "nmos"
gm_id = 17.5
id_ua = 2.2
l_um = 1.73
vds = 1.5
vsb = 0.9
finger_um = 3.0

[[point]]
device = "pmos"
gm_id = 18.0
id_ua = 0.18
l_um = 6.32
vds = 1.1
vsb = 1.1
finger_um = 4.0

[[point]]
device = "nmos"
gm_id = 18.5
id_ua = 4.0
l_um = 0.89
vds = 0.775
vsb = 1.3
finger_um = 2.5

[[point]]
device = "pmos"
gm_id = 19.0
id_ua = 0.13
l_um = 2.45
vds = 0.55
vsb = 1.5
finger_um = 1.25
