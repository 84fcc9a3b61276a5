tswitch on-resistance against VCMR

* corner.inc holds the .lib section, .temp and vdd of the run
.include corner.inc
.include tswitch.spice
.csparam vdd_run={vdd}

VDD vdd 0 {vdd}
VA a 0 {vdd}
VC vcmr 0 1.0

* two copies at +1 mV and -1 mV cancel the leakage from the on-resistance
VP dmid_plus vcmr 1m
VN dmid_minus vcmr -1m
XP dmid_plus vcmr a 0 vdd 0 tswitch
XN dmid_minus vcmr a 0 vdd 0 tswitch

.options abstol=1e-18 reltol=1e-6

.control
set num_threads=1
save all @n.xp.xmn2.nsg13_hv_nmos[vth] @n.xp.xmn1.nsg13_hv_nmos[vth]
let vcmr_stop = vdd_run - 0.1
dc VC 0.4 $&vcmr_stop 0.01
let ron = 2m / (i(vn) - i(vp))
let vth_mn2 = @n.xp.xmn2.nsg13_hv_nmos[vth]
let vth_mn1 = @n.xp.xmn1.nsg13_hv_nmos[vth]
set wr_singlescale
set wr_vecnames
wrdata ron.dat ron vth_mn2 vth_mn1
.endc
.end
