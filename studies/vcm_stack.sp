two-diode VCMR stand-in on 0.25 uA

* corner.inc holds the .lib section, .temp and vdd of the run
.include corner.inc

VDD vdd 0 {vdd}

* stack with short devices
ISA vdd vcmr_short 0.25u
XSA1 vcmr_short vcmr_short mid_short 0 sg13_hv_nmos w=1u l=1u ng=1
XSA2 mid_short mid_short 0 0 sg13_hv_nmos w=1u l=1u ng=1

* stack with long devices
ISB vdd vcmr_long 0.25u
XSB1 vcmr_long vcmr_long mid_long 0 sg13_hv_nmos w=2u l=5u ng=1
XSB2 mid_long mid_long 0 0 sg13_hv_nmos w=2u l=5u ng=1

.control
set num_threads=1
save all @n.xsa1.nsg13_hv_nmos[vth] @n.xsb1.nsg13_hv_nmos[vth] @n.xsa2.nsg13_hv_nmos[vth] @n.xsb2.nsg13_hv_nmos[vth]
op
let vcmr_short = v(vcmr_short)
let vcmr_long = v(vcmr_long)
let vth_top_short = @n.xsa1.nsg13_hv_nmos[vth]
let vth_top_long = @n.xsb1.nsg13_hv_nmos[vth]
let vth_bottom_short = @n.xsa2.nsg13_hv_nmos[vth]
let vth_bottom_long = @n.xsb2.nsg13_hv_nmos[vth]
echo "result vcmr_short $&vcmr_short"
echo "result vcmr_long $&vcmr_long"
echo "result vth_top_short $&vth_top_short"
echo "result vth_top_long $&vth_top_long"
echo "result vth_bottom_short $&vth_bottom_short"
echo "result vth_bottom_long $&vth_bottom_long"
.endc
.end
