MIM arrays against their sizing

* read the sized and drawn values that skold build wrote from the sizing
.include $ROOT/build/benches/mim_arrays.inc

* drive each array from its top plate, with the bottom plate and the dummy ring at ground
Vtop_ccds top_ccds 0 dc 0 ac 1
Vbot_ccds bot_ccds 0 dc 0
Xccds top_ccds bot_ccds 0 ccds
Vtop_cint1 top_cint1 0 dc 0 ac 1
Vbot_cint1 bot_cint1 0 dc 0
Xcint1 top_cint1 bot_cint1 0 cint1
Vtop_cs2 top_cs2 0 dc 0 ac 1
Vbot_cs2 bot_cs2 0 dc 0
Xcs2 top_cs2 bot_cs2 0 cs2
Vtop_cdac2 top_cdac2 0 dc 0 ac 1
Vbot_cdac2 bot_cdac2 0 dc 0
Xcdac2 top_cdac2 bot_cdac2 0 cdac2
Vtop_cint2 top_cint2 0 dc 0 ac 1
Vbot_cint2 bot_cint2 0 dc 0
Xcint2 top_cint2 bot_cint2 0 cint2

* drive a second copy from its bottom plate
Vrev_ccds rev_ccds 0 dc 0 ac 1
Xccds_rev 0 rev_ccds 0 ccds
Vrev_cint1 rev_cint1 0 dc 0 ac 1
Xcint1_rev 0 rev_cint1 0 cint1
Vrev_cs2 rev_cs2 0 dc 0 ac 1
Xcs2_rev 0 rev_cs2 0 cs2
Vrev_cdac2 rev_cdac2 0 dc 0 ac 1
Xcdac2_rev 0 rev_cdac2 0 cdac2
Vrev_cint2 rev_cint2 0 dc 0 ac 1
Xcint2_rev 0 rev_cint2 0 cint2

.control
set num_threads=1
ac lin 1 1e6 1e6
let omega = 2*pi*1e6

* take plate to plate, each plate to ground, and the errors against the sizing and the drawn units
let ccds_pf = abs(imag(i(vbot_ccds)))/omega*1e12
let ccds_top_ff = abs(imag(i(vtop_ccds)))/omega*1e15 - ccds_pf*1e3
let ccds_bot_ff = abs(imag(i(vrev_ccds)))/omega*1e15 - ccds_pf*1e3
let ccds_err_pct = 100*(ccds_pf/ccds_sized_pf - 1)
let ccds_wiring_ff = 1e3*(ccds_pf - ccds_drawn_pf)
let cint1_pf = abs(imag(i(vbot_cint1)))/omega*1e12
let cint1_top_ff = abs(imag(i(vtop_cint1)))/omega*1e15 - cint1_pf*1e3
let cint1_bot_ff = abs(imag(i(vrev_cint1)))/omega*1e15 - cint1_pf*1e3
let cint1_err_pct = 100*(cint1_pf/cint1_sized_pf - 1)
let cint1_wiring_ff = 1e3*(cint1_pf - cint1_drawn_pf)
let cs2_pf = abs(imag(i(vbot_cs2)))/omega*1e12
let cs2_top_ff = abs(imag(i(vtop_cs2)))/omega*1e15 - cs2_pf*1e3
let cs2_bot_ff = abs(imag(i(vrev_cs2)))/omega*1e15 - cs2_pf*1e3
let cs2_err_pct = 100*(cs2_pf/cs2_sized_pf - 1)
let cs2_wiring_ff = 1e3*(cs2_pf - cs2_drawn_pf)
let cdac2_pf = abs(imag(i(vbot_cdac2)))/omega*1e12
let cdac2_top_ff = abs(imag(i(vtop_cdac2)))/omega*1e15 - cdac2_pf*1e3
let cdac2_bot_ff = abs(imag(i(vrev_cdac2)))/omega*1e15 - cdac2_pf*1e3
let cdac2_err_pct = 100*(cdac2_pf/cdac2_sized_pf - 1)
let cdac2_wiring_ff = 1e3*(cdac2_pf - cdac2_drawn_pf)
let cint2_pf = abs(imag(i(vbot_cint2)))/omega*1e12
let cint2_top_ff = abs(imag(i(vtop_cint2)))/omega*1e15 - cint2_pf*1e3
let cint2_bot_ff = abs(imag(i(vrev_cint2)))/omega*1e15 - cint2_pf*1e3
let cint2_err_pct = 100*(cint2_pf/cint2_sized_pf - 1)
let cint2_wiring_ff = 1e3*(cint2_pf - cint2_drawn_pf)
echo "ccds_pf = $&ccds_pf"
echo "ccds_err_pct = $&ccds_err_pct"
echo "ccds_wiring_ff = $&ccds_wiring_ff"
echo "ccds_top_ff = $&ccds_top_ff"
echo "ccds_bot_ff = $&ccds_bot_ff"
echo "cint1_pf = $&cint1_pf"
echo "cint1_err_pct = $&cint1_err_pct"
echo "cint1_wiring_ff = $&cint1_wiring_ff"
echo "cint1_top_ff = $&cint1_top_ff"
echo "cint1_bot_ff = $&cint1_bot_ff"
echo "cs2_pf = $&cs2_pf"
echo "cs2_err_pct = $&cs2_err_pct"
echo "cs2_wiring_ff = $&cs2_wiring_ff"
echo "cs2_top_ff = $&cs2_top_ff"
echo "cs2_bot_ff = $&cs2_bot_ff"
echo "cdac2_pf = $&cdac2_pf"
echo "cdac2_err_pct = $&cdac2_err_pct"
echo "cdac2_wiring_ff = $&cdac2_wiring_ff"
echo "cdac2_top_ff = $&cdac2_top_ff"
echo "cdac2_bot_ff = $&cdac2_bot_ff"
echo "cint2_pf = $&cint2_pf"
echo "cint2_err_pct = $&cint2_err_pct"
echo "cint2_wiring_ff = $&cint2_wiring_ff"
echo "cint2_top_ff = $&cint2_top_ff"
echo "cint2_bot_ff = $&cint2_bot_ff"
.endc

.end
