off-state leakage into DMID in phase B

* corner.inc holds the .lib section, .temp, vdd and vcmr of the run
.include corner.inc
.include tswitch.spice

VDD vdd 0 {vdd}
VA a 0 0
VAB ab 0 {vdd}
VC vcmr 0 {vcmr}
VM dmid 0 {vcmr}
X1 dmid vcmr a ab vdd 0 tswitch

* single devices with VGS = 0 at the own drop VDD - VCMR
VDROP drop 0 {vdd - vcmr}
XNS drop 0 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
XNL drop 0 0 0 sg13_hv_nmos w=1u l=1u ng=1
XPS 0 drop drop drop sg13_hv_pmos w=1u l=0.4u ng=1
XPL 0 drop drop drop sg13_hv_pmos w=1u l=1u ng=1

* the same devices at a fixed 1.65 V drop
VFIX fixed 0 1.65
XNSF fixed 0 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
XNLF fixed 0 0 0 sg13_hv_nmos w=1u l=1u ng=1
XPSF 0 fixed fixed fixed sg13_hv_pmos w=1u l=0.4u ng=1
XPLF 0 fixed fixed fixed sg13_hv_pmos w=1u l=1u ng=1

.options abstol=1e-18 reltol=1e-6

.control
set num_threads=1
save all @n.xns.nsg13_hv_nmos[ids] @n.xnl.nsg13_hv_nmos[ids] @n.xps.nsg13_hv_pmos[ids] @n.xpl.nsg13_hv_pmos[ids]
save @n.xnsf.nsg13_hv_nmos[ids] @n.xnlf.nsg13_hv_nmos[ids] @n.xpsf.nsg13_hv_pmos[ids] @n.xplf.nsg13_hv_pmos[ids]
op

* read the leakage currents
let dmid_leak = -i(vm)
echo "result dmid_leak $&dmid_leak"
echo "result t_node $&v(x1.t)"
let nmos_short_ids = @n.xns.nsg13_hv_nmos[ids]
let nmos_long_ids = @n.xnl.nsg13_hv_nmos[ids]
let pmos_short_ids = @n.xps.nsg13_hv_pmos[ids]
let pmos_long_ids = @n.xpl.nsg13_hv_pmos[ids]
let nmos_short_fixed_ids = @n.xnsf.nsg13_hv_nmos[ids]
let nmos_long_fixed_ids = @n.xnlf.nsg13_hv_nmos[ids]
let pmos_short_fixed_ids = @n.xpsf.nsg13_hv_pmos[ids]
let pmos_long_fixed_ids = @n.xplf.nsg13_hv_pmos[ids]
echo "result nmos_short_ids $&nmos_short_ids"
echo "result nmos_long_ids $&nmos_long_ids"
echo "result pmos_short_ids $&pmos_short_ids"
echo "result pmos_long_ids $&pmos_long_ids"
echo "result nmos_short_fixed_ids $&nmos_short_fixed_ids"
echo "result nmos_long_fixed_ids $&nmos_long_fixed_ids"
echo "result pmos_short_fixed_ids $&pmos_short_fixed_ids"
echo "result pmos_long_fixed_ids $&pmos_long_fixed_ids"
.endc
.end
