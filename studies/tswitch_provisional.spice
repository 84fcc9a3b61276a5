* tswitch with provisional sizes

.subckt tswitch DMID VCMR A AB VDD VSS
XMN1 DMID A T VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMN2 T A VCMR VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP3 T A VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XMND DMID AB DMID VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends
