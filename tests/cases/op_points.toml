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
