cmp decision time at 1 mV from its threshold, and supply current clocked at fs

* INN at VCMX, INP at VCMX plus vdiff plus the step vstep
* The control block first finds the threshold by bisection of vdiff on the first strobe, then
* steps INP 1 mV either side of it while STB is low: +1, -1, +1 and -1 mV, so that every
* decision flips the SR latch, which starts with Y low.
.param vcm = 1.5
.param period = 7.8125u
.param edge = 1n
Vinn inn 0 {vcm}
Vdiff mid inn dc 0
Vstep inp mid pwl(0 0 1u 0)
Vstb stb 0 pulse(0 {vdd} 2n {edge} {edge} {period / 2 - edge} {period})

* supply through a 0 V source, so that the cell's own current is read
Vdd vdd 0 {vdd}
Vmeas vdd vdd_cell 0
Xdut inp inn stb y yn vdd_cell 0 cmp

* edrv's gates and the wiring on each output, as cmp.load_ff of the spec
Cy y 0 20f
Cyn yn 0 20f
.ic v(y)=0 v(yn)={vdd}

.options reltol=1e-4 abstol=1e-14
.csparam half = {vdd / 2}
.csparam period_s = {period}
.csparam span = 0.3
.csparam steps = 12

.control
set num_threads=1

* Every tran opens a plot of its own, where vectors of the last one cannot be read, so the
* search keeps its state in variables.
* bracket the threshold between a low decision at -span and a high one at +span
let bound = -span
set low = "$&bound"
let bound = span
set high = "$&bound"
alter vdiff dc = $low
tran 50p 25n 0 250p
meas tran y_end find v(y) at=25n
meas tran yn_end find v(yn) at=25n
let flag = (y_end lt half) * (yn_end gt half)
set low_ok = "$&flag"
alter vdiff dc = $high
tran 50p 25n 0 250p
meas tran y_end find v(y) at=25n
meas tran yn_end find v(yn) at=25n
let flag = (y_end gt half) * (yn_end lt half) * $low_ok
set bracketed = "$&flag"
echo "bracketed = $bracketed"
repeat $&steps
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vdiff dc = $middle
  tran 50p 25n 0 250p
  meas tran y_end find v(y) at=25n
  meas tran yn_end find v(yn) at=25n
  if y_end gt yn_end
    set high = $middle
  else
    set low = $middle
  end
end
let threshold = ($low + $high) / 2
set threshold = "$&threshold"

* four cycles at the threshold plus and minus 1 mV, each step a quarter period before its strobe
alter vdiff dc = $threshold
let t1 = 0.75 * period_s
let t2 = 1.75 * period_s
let t3 = 2.75 * period_s
let t1b = t1 + 1n
let t2b = t2 + 1n
let t3b = t3 + 1n
let t4 = 4 * period_s
set t1 = "$&t1"
set t1b = "$&t1b"
set t2 = "$&t2"
set t2b = "$&t2b"
set t3 = "$&t3"
set t3b = "$&t3b"
set t4 = "$&t4"
alter @vstep[pwl] = [ 0 1m $t1 1m $t1b -1m $t2 -1m $t2b 1m $t3 1m $t3b -1m ]
tran 50p $t4 0 1n

* delay from each STB edge at VDD/2 to the output that rises at VDD/2
meas tran up1 trig v(stb) val=$&half rise=1 targ v(y) val=$&half rise=1
meas tran down1 trig v(stb) val=$&half rise=2 targ v(yn) val=$&half rise=1
meas tran up2 trig v(stb) val=$&half rise=3 targ v(y) val=$&half rise=2
meas tran down2 trig v(stb) val=$&half rise=4 targ v(yn) val=$&half rise=2

* read the state that each decision left just before the next strobe
let r1 = period_s
let r2 = 2 * period_s
let r3 = 3 * period_s
let r4 = 4 * period_s - 1n
meas tran y1 find v(y) at=$&r1
meas tran y2 find v(y) at=$&r2
meas tran y3 find v(y) at=$&r3
meas tran y4 find v(y) at=$&r4

* mean supply current over the last three cycles
let from = period_s
let to = 4 * period_s
meas tran charge integ i(vmeas) from=$&from to=$&to

let decision_y_ns = max(up1, up2) * 1e9
let decision_yn_ns = max(down1, down2) * 1e9
let decision_ns = max(decision_y_ns, decision_yn_ns)
let idd_ua = charge / (to - from) * 1e6
let charge_fc = charge / 3 * 1e15
let states_right = (y1 gt half) + (y2 lt half) + (y3 gt half) + (y4 lt half)
let offset_mv = $threshold * 1e3
if $bracketed eq 1
  echo "offset_mv = $&offset_mv"
end
echo "states_right = $&states_right"
if states_right eq 4
  echo "decision_y_ns = $&decision_y_ns"
  echo "decision_yn_ns = $&decision_yn_ns"
  echo "decision_ns = $&decision_ns"
end
echo "charge_fc = $&charge_fc"
echo "idd_ua = $&idd_ua"
.endc

.end
