cmp decision time and supply current, clocked at fs

* INN at VCMX, INP 1 mV above or below it, changed while STB is low
* STB is high in the second half of each 7.8125 us cycle, as B is, with 1 ns edges. The first
* cycle takes -10 mV and sets Y low, so that each later decision flips the SR latch: +1, -1, +1
* and -1 mV.
.param vcm = 1.5
.param vin = 1m
.param period = 7.8125u
.param edge = 1n
Vinn inn 0 {vcm}
Vinp inp 0 pwl(0 {vcm - 10m} {period} {vcm - 10m} {period + edge} {vcm + vin}
+ {2 * period} {vcm + vin} {2 * period + edge} {vcm - vin}
+ {3 * period} {vcm - vin} {3 * period + edge} {vcm + vin}
+ {4 * period} {vcm + vin} {4 * period + edge} {vcm - vin})
Vstb stb 0 pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})

* supply through a 0 V source, so that the cell's own current is read
Vdd vdd 0 {vdd}
Vmeas vdd vdd_cell 0
Xdut inp inn stb y yn vdd_cell 0 cmp

* edrv's gates and the wiring on each output, as cmp.load_ff of the spec
Cy y 0 20f
Cyn yn 0 20f

.options reltol=1e-4 abstol=1e-14
.csparam half = {vdd / 2}
.csparam period_s = {period}
.csparam tstop = {5 * period}

.control
set num_threads=1
tran 10p $&tstop 0 1n

* delay from each STB edge at VDD/2 to the output that rises at VDD/2
let t1 = 1.5 * period_s
let t2 = 2.5 * period_s
let t3 = 3.5 * period_s
let t4 = 4.5 * period_s
meas tran up1 trig v(stb) val=$&half rise=2 targ v(y) val=$&half td=$&t1 rise=1
meas tran down1 trig v(stb) val=$&half rise=3 targ v(yn) val=$&half td=$&t2 rise=1
meas tran up2 trig v(stb) val=$&half rise=4 targ v(y) val=$&half td=$&t3 rise=1
meas tran down2 trig v(stb) val=$&half rise=5 targ v(yn) val=$&half td=$&t4 rise=1

* read the state that each decision left just before the next cycle
let r1 = 2 * period_s - 10n
let r2 = 3 * period_s - 10n
let r3 = 4 * period_s - 10n
let r4 = 5 * period_s - 10n
meas tran y1 find v(y) at=$&r1
meas tran y2 find v(y) at=$&r2
meas tran y3 find v(y) at=$&r3
meas tran y4 find v(y) at=$&r4

* mean supply current over the four cycles after the first
let from = period_s
let to = 5 * period_s
meas tran charge integ i(vmeas) from=$&from to=$&to

let decision_y_ns = max(up1, up2) * 1e9
let decision_yn_ns = max(down1, down2) * 1e9
let decision_ns = max(decision_y_ns, decision_yn_ns)
let idd_ua = charge / (to - from) * 1e6
let charge_fc = charge / 4 * 1e15
let states_right = (y1 gt half) + (y2 lt half) + (y3 gt half) + (y4 lt half)
echo "decision_y_ns = $&decision_y_ns"
echo "decision_yn_ns = $&decision_yn_ns"
echo "decision_ns = $&decision_ns"
echo "states_right = $&states_right"
echo "charge_fc = $&charge_fc"
echo "idd_ua = $&idd_ua"
.endc

.end
