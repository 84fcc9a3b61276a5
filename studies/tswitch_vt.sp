tswitch thresholds at the reset level

* corner.inc holds the .lib section, .temp, vdd and vcmr of the run
.include corner.inc
.include tswitch.spice

* one copy with the switch on, one with the dummy on, every channel at VCMR
VDD vdd 0 {vdd}
VC vcmr 0 {vcmr}
VH high 0 {vdd}
XON vcmr vcmr high 0 vdd 0 tswitch
XDUMMY vcmr vcmr 0 high vdd 0 tswitch

.control
set num_threads=1
save all @n.xon.xmn1.nsg13_hv_nmos[vth] @n.xdummy.xmnd.nsg13_hv_nmos[vth]
op
let vt_mn1 = @n.xon.xmn1.nsg13_hv_nmos[vth]
let vt_dummy = @n.xdummy.xmnd.nsg13_hv_nmos[vth]
echo "vt_mn1 = $&vt_mn1"
echo "vt_dummy = $&vt_dummy"
.endc
.end
