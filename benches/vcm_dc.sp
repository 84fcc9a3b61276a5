vcm levels on the bias cell and ota1's input range in unity gain

* the bias cell on a supply of its own feeds vcm, ota1 and ota2, each pin through an ammeter
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vdda vdda 0 {vdd}
Xbias ibn1 ibp1 ibn2 ibp2 ivr ivx vddb 0 bias

Xvcm vcmr vcmx 0 vcm
Xcr vcmr 0 0 cvcmr
Xcx vcmx 0 0 cvcmx
Vivr ivr vcmr 0
Vivx ivx vcmx 0

* ota1 as a follower, its input swept from 0.6 V to 0.1 V below the supply
Xota1 vin out out ibn ibp vdda 0 ota1
Vibn1 ibn1 ibn 0
Vibp1 ibp ibp1 0
Vin vin 0 1.5

* ota2 in unity gain at VCMX, as in int2
Xota2 vcmx out2 out2 ibn2 ibp2 vdd 0 ota2

.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.csparam v_stop = {vdd - 0.1}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let vcmr = v(vcmr)
let vcmx = v(vcmx)
let ivr_ua = i(vivr) * 1e6
let ivx_ua = i(vivx) * 1e6
let idd_ua = ivr_ua + ivx_ua
echo "vcmr = $&vcmr"
echo "vcmx = $&vcmx"
echo "ivr_ua = $&ivr_ua"
echo "ivx_ua = $&ivx_ua"
echo "idd_ua = $&idd_ua"
wrdata vcm_dc_op.dat v(vcmx)

* down from the top, because the follower converges poorly once its pair is cut off
dc vin $&v_stop 0.6 -5m
wrdata vcm_dc_sweep.dat v(out) i(vdda)
.endc

.end
