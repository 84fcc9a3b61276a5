# Bad spec with a broken table header
# Sizes are in um. W is the total over all fingers.

process = "sg13g2_hv"
corners = ["tt", "ss_hot", "ff_cold"]

# Switch sizing. VCMR spans the two-diode stand-ins of the crossing study (tswitch reset and
# leakage at the crossings); the shares and margins are those of the skold architecture.
[switching
vcmr = [1.2, 1.75]
nonoverlap_ns = 20.0
settle_uv = 1.0
leakage_share = 0.1
loop_pole_ratio = 5.0

# The switches of int1 and int2. The second node carries the dummies. `off` gives the levels of
# the two nodes while the switch is off, `step` the level its node starts from and the one it
# settles to while on, and `leak` the nodes whose leakage reaches C_int1.
[[switch]]
name = "tsw"
kind = "tswitch"
cell = "tswitch"
nodes = ["VCMR", "DMID"]
on = "A_d"
leak = ["DMID"]
off = ["VCMR", "VCMR±DMID"]
step = ["VCMR±DMID", "VCMR"]
load = "dmid"
dummy_ratio = 0.5

[[switch]]
name = "s_fb"
kind = "tgate"
cell = "s_fb"
nodes = ["OUT1", "S"]
on = "A"
leak = ["S"]
off = ["VCMX±V1", "VCMX"]
step = ["VCMX±V1", "VCMX"]
load = "c_cds"
in_loop = true

[[switch]]
name = "s_int"
kind = "tgate"
cell = "s_int"
nodes = ["OUT1", "P"]
on = "B"
leak = ["P"]
off = ["VCMX", "VCMX±V1"]
step = ["VCMX", "VCMX±V1"]
load = "c_int1_series"
in_loop = true

[[switch]]
name = "s_rst1"
kind = "tgate"
cell = "s_rst1"
nodes = ["P", "S"]
on = "RST"
leak = ["S", "P"]
off = ["VCMX±V1", "VCMX"]
step = ["VCMX±V1", "VCMX"]
load = "c_int1"

[[switch]]
name = "s2_in"
kind = "tgate"
cell = "tgate"
nodes = ["OUT1", "CS2L"]
on = "B_d"
leak = []
off = ["VCMX", "VCMX"]
step = ["VCMX", "VCMX±V1"]
load = "c_s2"
series = 2

[[switch]]
name = "s2_ref"
kind = "tgate"
cell = "tgate"
nodes = ["VCMX", "CS2R"]
on = "B"
leak = []
off = ["VCMX", "VCMX"]
step = ["VCMX±V1", "VCMX"]
load = "c_s2"
series = 2

[[switch]]
name = "s2_cm"
kind = "tgate"
cell = "tgate"
nodes = ["VCMX", "CS2L"]
on = "A_d"
leak = []
off = ["VCMX", "VCMX±V1"]
step = ["VCMX±V1", "VCMX"]
load = "c_s2"
series = 2

[[switch]]
name = "s2_sum"
kind = "tgate"
cell = "tgate"
nodes = ["S2", "CS2R"]
on = "A"
leak = []
off = ["VCMX", "VCMX"]
step = ["VCMX±V1", "VCMX"]
load = "c_s2"
series = 2

[[switch]]
name = "d2_hi"
kind = "pmos"
cell = "dac2"
nodes = ["CD2L", "VDD"]
on = "B_d&y"
leak = []
off = ["VCMX", "VDD"]
step = ["VCMX", "VDD"]
load = "c_dac2"
series = 2

[[switch]]
name = "d2_lo"
kind = "nmos"
cell = "dac2"
nodes = ["CD2L", "VSS"]
on = "B_d&yb"
leak = []
off = ["VCMX", "VSS"]
step = ["VCMX", "VSS"]
load = "c_dac2"
series = 2

[[switch]]
name = "d2_ref"
kind = "tgate"
cell = "tgate"
nodes = ["VCMX", "CD2R"]
on = "B"
leak = []
off = ["VCMX", "VCMX"]
step = ["VSS..VDD", "VCMX"]
load = "c_dac2"
series = 2

[[switch]]
name = "d2_cm"
kind = "tgate"
cell = "tgate"
nodes = ["VCMX", "CD2L"]
on = "A_d"
leak = []
off = ["VCMX", "VSS..VDD"]
step = ["VSS..VDD", "VCMX"]
load = "c_dac2"
series = 2

[[switch]]
name = "d2_sum"
kind = "tgate"
cell = "tgate"
nodes = ["S2", "CD2R"]
on = "A"
leak = []
off = ["VCMX", "VCMX"]
step = ["VSS..VDD", "VCMX"]
load = "c_dac2"
series = 2

[[switch]]
name = "s_rst2"
kind = "tgate"
cell = "tgate"
nodes = ["OUT2", "S2"]
on = "RST"
leak = []
off = ["VCMX±V2", "VCMX"]
step = ["VCMX±V2", "VCMX"]
load = "c_int2"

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
