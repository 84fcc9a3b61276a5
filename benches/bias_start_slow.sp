bias start-up from a slow supply ramp

* read the design values, ota1's mirrors and the start-up switches that skold build wrote from the sizing
.include $ROOT/build/benches/bias_loads.inc

* ramp the supply from zero, the common mode and vcm's levels in proportion
* A 1 ms ramp, the slow case of the bias_start bench.
.param ramp=1m
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vbias vdd_bias 0 pwl(0 0 {ramp} {vdd})
Xdut ibn1 ibp1 ibn2 ibp2 ivr ivx vdd_bias 0 bias
Bcm vcm 0 V=1.5*v(vdd)/{vdd}

* hold every output near its load's level, in proportion to the supply
* The ramp is slow against every node of the cell, so the OTAs' diodes stand as sources.
Vibn1 ibn1 ibn1_load 0
Bibn1 ibn1_load 0 V=0.25*v(vdd)
Vibp1 ibp1_load ibp1 0
Bibp1 ibp1_load 0 V=0.7*v(vdd)
Vibn2 ibn2 ibn2_load 0
Bibn2 ibn2_load 0 V=0.25*v(vdd)
Vibp2 ibp2_load ibp2 0
Bibp2 ibp2_load 0 V=0.7*v(vdd)
Vivr ivr vcm 0
Vivx ivx vcm 0

* replicas of the start-up switches at the cell's own node voltages
Bx held_x 0 V=v(xdut.x)
Bnb held_nb 0 V=v(xdut.nb)
Bpb held_pb 0 V=v(xdut.pb)
Vms1 held_pb ms1_d 0
Xms1 ms1_d held_x held_nb 0 bias_ms1
Vms3 held_x ms3_d 0
Xms3 ms3_d held_nb 0 0 bias_ms3

.control
set num_threads=1
tran 2u 1.1m

* each output's last value, and the last time it lay outside 5 % of it
let last = length(time) - 1
let start_us = 0
let ibn1_ua = i(vibn1)[last]*1e6
let ibn1_us = vecmax(time*(abs(i(vibn1)*1e6 - ibn1_ua) gt 0.05*abs(ibn1_ua)))*1e6
echo "ibn1_ua = $&ibn1_ua"
echo "ibn1_us = $&ibn1_us"
if ibn1_us > start_us
  let start_us = ibn1_us
end
let ibp1_ua = i(vibp1)[last]*1e6
let ibp1_us = vecmax(time*(abs(i(vibp1)*1e6 - ibp1_ua) gt 0.05*abs(ibp1_ua)))*1e6
echo "ibp1_ua = $&ibp1_ua"
echo "ibp1_us = $&ibp1_us"
if ibp1_us > start_us
  let start_us = ibp1_us
end
let ibn2_ua = i(vibn2)[last]*1e6
let ibn2_us = vecmax(time*(abs(i(vibn2)*1e6 - ibn2_ua) gt 0.05*abs(ibn2_ua)))*1e6
echo "ibn2_ua = $&ibn2_ua"
echo "ibn2_us = $&ibn2_us"
if ibn2_us > start_us
  let start_us = ibn2_us
end
let ibp2_ua = i(vibp2)[last]*1e6
let ibp2_us = vecmax(time*(abs(i(vibp2)*1e6 - ibp2_ua) gt 0.05*abs(ibp2_ua)))*1e6
echo "ibp2_ua = $&ibp2_ua"
echo "ibp2_us = $&ibp2_us"
if ibp2_us > start_us
  let start_us = ibp2_us
end
let ivr_ua = i(vivr)[last]*1e6
let ivr_us = vecmax(time*(abs(i(vivr)*1e6 - ivr_ua) gt 0.05*abs(ivr_ua)))*1e6
echo "ivr_ua = $&ivr_ua"
echo "ivr_us = $&ivr_us"
if ivr_us > start_us
  let start_us = ivr_us
end
let ivx_ua = i(vivx)[last]*1e6
let ivx_us = vecmax(time*(abs(i(vivx)*1e6 - ivx_ua) gt 0.05*abs(ivx_ua)))*1e6
echo "ivx_ua = $&ivx_ua"
echo "ivx_us = $&ivx_us"
if ivx_us > start_us
  let start_us = ivx_us
end
echo "start_us = $&start_us"

* supply and start-up branch once the loop is up
let idd_ua = -i(vbias)[last]*1e6
let x_v = v(xdut.x)[last]
let startup_pa = (abs(i(vms1)[last]) + abs(i(vms3)[last]))*1e12
echo "idd_ua = $&idd_ua"
echo "x_v = $&x_v"
echo "startup_pa = $&startup_pa"
.endc

.end
