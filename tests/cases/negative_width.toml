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

# first piece of an integrator's capacitors, a 2 by 2 common-centroid array
[mimarray]
unit = { w_um = 5.0, l_um = 5.0 }

# beta-multiplier resistor, provisional until the bias sizing
[rbias]
w_um = 0.5
l_um = 20.0
segments = 4
