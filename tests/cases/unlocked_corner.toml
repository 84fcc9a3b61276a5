# Bad spec with a corner that the locked limits do not have
# Sizes are in um. W is the total over all fingers.

process = "sg13g2_hv"
corners = ["tt", "ss_cold"]

# integrator switches, provisional until the leakage and settling sizing
[tgate]
nmos = { w_um = 1.0, l_um = 0.45 }
pmos = { w_um = 2.0, l_um = 0.40, fingers = 2 }

# middle-electrode reset switch, provisional until the offset budget sizing
[tswitch]
series = { w_um = 0.6, l_um = 0.45 }
pullup = { w_um = 0.3, l_um = 0.40 }
