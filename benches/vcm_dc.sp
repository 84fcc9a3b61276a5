vcm levels and ota1's input range in unity gain

* bias currents of the vcm cell, the [vcm] values of the spec, and ota1's, its [ota1] values
.param ivr = 0.25u
.param ivx = 0.25u
.param ibn = 2u
.param ibp = 1.2u

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vdda vdda 0 {vdd}

Xvcm vcmr vcmx 0 vcm
Xcr vcmr 0 0 cvcmr
Xcx vcmx 0 0 cvcmx
Ivr vddb vcmr {ivr}
Ivx vddb vcmx {ivx}

* ota1 as a follower, its input swept from 0.6 V to 0.1 V below the supply
Xota vin out out ibn ibp vdda 0 ota1
Iibn vdda ibn {ibn}
Iibp ibp 0 {ibp}
Vin vin 0 1.5

.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.csparam v_stop = {vdd - 0.1}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let vcmr = v(vcmr)
let vcmx = v(vcmx)
let idd_ua = -i(vddb) * 1e6
echo "vcmr = $&vcmr"
echo "vcmx = $&vcmx"
echo "idd_ua = $&idd_ua"
wrdata vcm_dc_op.dat v(vcmx)

* down from the top, because the follower converges poorly once its pair is cut off
dc vin $&v_stop 0.6 -5m
wrdata vcm_dc_sweep.dat v(out) i(vdda)
.endc

.end
