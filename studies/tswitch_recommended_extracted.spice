* tswitch at MN1 0.6 um, MN2 2 x 0.6 um, MND 0.42 um, extracted by Magic
* Made by signoff sim signoff/cdc.toml tswitch_inj on a build whose tswitch generator took these
* widths and today's placement; the committed generator cannot draw them yet.
.subckt tswitch DMID VCMR A AB VDD VSS
X0 t A DMID VSS sg13_hv_nmos ad=0.114p pd=0.98u as=0.204p ps=1.88u w=0.6u l=0.45u pre_layout=0
X1 VCMR A t VSS sg13_hv_nmos ad=0.114p pd=0.98u as=0.114p ps=0.98u w=0.6u l=0.45u pre_layout=0
X2 VDD A t VDD sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.4u pre_layout=0
X3 DMID AB DMID VSS sg13_hv_nmos ad=0.1428p pd=1.52u as=0.6051p ps=7.89u w=0.42u l=0.45u pre_layout=0
X4 t A VCMR VSS sg13_hv_nmos ad=0.204p pd=1.88u as=0.114p ps=0.98u w=0.6u l=0.45u pre_layout=0
Cw0 A AB 3.0313e-16
Cw1 A DMID 1.4662e-16
Cw2 A VCMR 3.25e-17
Cw3 A VDD 2.0526e-16
Cw4 A VSS 7.0277e-16
Cw5 A t 4.9913e-16
Cw6 AB DMID 2.888e-17
Cw7 AB VDD 1.184e-17
Cw8 AB VSS 2.4415e-16
Cw9 AB t 9.74e-18
Cw10 DMID VCMR 1.553e-17
Cw11 DMID VDD 1.01e-17
Cw12 DMID VSS 2.6857e-16
Cw13 DMID t 9.2309e-16
Cw14 VCMR VDD 3.79e-18
Cw15 VCMR VSS 1.658e-16
Cw16 VCMR t 3.2291e-16
Cw17 VDD VSS 7.0468e-16
Cw18 VDD t 1.22229e-15
Cw19 VSS t 6.4899e-16
.ends tswitch
