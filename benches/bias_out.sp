bias output currents into their loads

* read the design values, ota1's mirrors and the start-up switches that skold build wrote from the sizing
.include $ROOT/build/benches/bias_loads.inc

* feed the bias cell from a supply of its own
Vdd vdd 0 {vdd}
Vbias vdd_bias 0 {vdd}
Xdut ibn1 ibp1 ibn2 ibp2 ivr ivx vdd_bias 0 bias

* load ota1 and ota2 in unity gain at VCMX, each bias pin through an ammeter
Vcm vcm 0 1.5
Vibn1 ibn1 ibn1_ota 0
Vibp1 ibp1_ota ibp1 0
Xota1 vcm out1 out1 ibn1_ota ibp1_ota vdd 0 ota1
Vibn2 ibn2 ibn2_ota 0
Vibp2 ibp2_ota ibp2 0
Xota2 vcm out2 out2 ibn2_ota ibp2_ota vdd 0 ota2

* hold vcm's two stacks at VCMR and VCMX
Vivr ivr 0 1.5
Vivx ivx 0 1.5

* copy IBN1 and IBP1 into ota1's tail and I_L mirrors again
* Their drains are held where ota1's own stand, so that the ratio is the one ota1 sees.
Fibn vdd copy_ibn Vibn1 1
Fibp copy_ibp 0 Vibp1 1
Xcopy copy_ibn copy_ibp copy_tail copy_n3 vdd 0 ota1_mirrors
Btail held_tail 0 V=v(xota1.tail)
Vtail held_tail copy_tail 0
Bn3 held_n3 0 V=v(xota1.n3)
Vil copy_n3 held_n3 0

* measure the start-up switches through replicas at the cell's own node voltages
Bx held_x 0 V=v(xdut.x)
Bnb held_nb 0 V=v(xdut.nb)
Bpb held_pb 0 V=v(xdut.pb)
Vms1 held_pb ms1_d 0
Xms1 ms1_d held_x held_nb 0 bias_ms1
Vms3 held_x2 ms3_d 0
Bx2 held_x2 0 V=v(xdut.x)
Xms3 ms3_d held_nb 0 0 bias_ms3

.control
set num_threads=1
op

* output currents and the cell's supply
let ibn1_ua = i(vibn1)*1e6
let ibp1_ua = i(vibp1)*1e6
let ibn2_ua = i(vibn2)*1e6
let ibp2_ua = i(vibp2)*1e6
let ivr_ua = i(vivr)*1e6
let ivx_ua = i(vivx)*1e6
let idd_ua = -i(vbias)*1e6
let idd_core_ua = idd_ua - ibn1_ua - ibn2_ua - ivr_ua - ivx_ua
echo "ibn1_ua = $&ibn1_ua"
echo "ibp1_ua = $&ibp1_ua"
echo "ibn2_ua = $&ibn2_ua"
echo "ibp2_ua = $&ibp2_ua"
echo "ivr_ua = $&ivr_ua"
echo "ivx_ua = $&ivx_ua"
echo "idd_ua = $&idd_ua"
echo "idd_core_ua = $&idd_core_ua"

* each output against its design value
let ibn1_err_pct = 100*(ibn1_ua/ibn1_design_ua - 1)
let ibp1_err_pct = 100*(ibp1_ua/ibp1_design_ua - 1)
let ibn2_err_pct = 100*(ibn2_ua/ibn2_design_ua - 1)
let ibp2_err_pct = 100*(ibp2_ua/ibp2_design_ua - 1)
let ivr_err_pct = 100*(ivr_ua/ivr_design_ua - 1)
let ivx_err_pct = 100*(ivx_ua/ivx_design_ua - 1)
echo "ibn1_err_pct = $&ibn1_err_pct"
echo "ibp1_err_pct = $&ibp1_err_pct"
echo "ibn2_err_pct = $&ibn2_err_pct"
echo "ibp2_err_pct = $&ibp2_err_pct"
echo "ivr_err_pct = $&ivr_err_pct"
echo "ivx_err_pct = $&ivx_err_pct"

* IBP1 over IBN1, and alpha as ota1's mirrors see it
let ratio_pct = 100*(ibp1_ua/ibn1_ua)/ratio_design
let tail_ua = i(vtail)*1e6
let il_ua = i(vil)*1e6
let alpha = il_ua/(tail_ua/2)
let diode_pct = 100*(1 - alpha)/(1 - alpha_design)
echo "ratio_pct = $&ratio_pct"
echo "tail_ua = $&tail_ua"
echo "il_ua = $&il_ua"
echo "alpha = $&alpha"
echo "diode_pct = $&diode_pct"

* the start-up branch once the loop is up
let x_v = v(xdut.x)
let startup_pa = (abs(i(vms1)) + abs(i(vms3)))*1e12
echo "x_v = $&x_v"
echo "startup_pa = $&startup_pa"
.endc

.end
