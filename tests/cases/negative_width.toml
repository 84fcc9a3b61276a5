# Bad spec with a negative width
# Sizes are in um. W is the total over all fingers.

process = "sg13g2_hv"
corners = ["tt", "ss_hot", "ff_cold"]

# integrator switches, provisional until the leakage and settling sizing
[tgate]
nmos = { w_um = 1.0, l_um = 0.45 }
pmos = { w_um = 2.0, l_um = 0.40, fingers = 2 }

# middle-electrode reset switch, provisional until the offset budget sizing
[tswitch]
series = { w_um = -0.6, l_um = 0.45 }
pullup = { w_um = 0.3, l_um = 0.40 }

# beta-multiplier resistor, provisional until the bias sizing
[rbias]
w_um = 0.5
l_um = 20.0
segments = 4

# first integrator's OTA, sized by gm/ID from the tt tables
[ota1]
tail_ua = 6.0
alpha = 0.8
mirror_ratio = 2
ibn_ua = 1.0
ibp_ua = 1.2
vcm = 1.5
min_gain_db = 63.0
input = { gm_id = 15.0, l_um = 2.0 }
mirror = { gm_id = 10.0, l_um = 2.0 }
source = { gm_id = 6.0, l_um = 3.0 }
sink = { gm_id = 10.0, l_um = 3.0 }
tail = { gm_id = 8.0, l_um = 2.0 }

# second integrator's OTA, the same generator on less current
[ota2]
tail_ua = 1.0
alpha = 0.6
mirror_ratio = 1
ibn_ua = 0.5
ibp_ua = 0.3
vcm = 1.5
min_gain_db = 50.0
input = { gm_id = 15.0, l_um = 2.0 }
mirror = { gm_id = 10.0, l_um = 2.0 }
source = { gm_id = 6.0, l_um = 3.0 }
sink = { gm_id = 10.0, l_um = 3.0 }
tail = { gm_id = 8.0, l_um = 2.0 }
