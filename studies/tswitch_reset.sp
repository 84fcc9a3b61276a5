tswitch reset of DMID in phase A

* corner.inc holds the .lib section, .temp, vdd, vcmr, c_dmid and the initial step of the run
.include corner.inc
.include tswitch.spice

* Ground is placed at VCMR and the rails are moved by -vcmr, so that the
* tolerances act on the settling error and resolve well below 1 uV.
VDD vdd 0 {vdd - vcmr}
VSS vss 0 {-vcmr}
VA a 0 {vdd - vcmr}
VAB ab 0 {-vcmr}
X1 dmid 0 a ab vdd vss tswitch

* sensor, parasitic and CDS capacitance on DMID
CMID dmid 0 {c_dmid}
.ic v(dmid)={step}

.options reltol=1e-5 vntol=1e-12 abstol=1e-15 chgtol=1e-18 itl4=50

.control
set num_threads=1

* find the static level of DMID with the switch on
op
let error_static = v(dmid)
echo "result error_static $&error_static"

* settle from the step for the phase A time
tran 1n 3.5u 0 1n
let final_time = time[length(time) - 1]
let error_final = v(dmid)[length(v(dmid)) - 1]
echo "result final_time $&final_time"
echo "result error_final $&error_final"
set wr_singlescale
wrdata reset.dat v(dmid)
.endc
.end
