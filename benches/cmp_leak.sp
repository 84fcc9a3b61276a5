cmp supply current with the clock stopped

* STB held low (precharged), then held high after a decision with INP 300 mV above INN,
* each state solved as an operating point. The nodesets pick the latched state. The SR latch
* may hold either state while STB is low, which leaks alike.
.param vcm = 1.5
Vinn inn 0 {vcm}
Vinp inp 0 {vcm + 0.3}
Vstb stb 0 dc 0

* supply through a 0 V source, so that the cell's own current is read
Vdd vdd 0 {vdd}
Vmeas vdd vdd_cell 0
Xdut inp inn stb y yn vdd_cell 0 cmp
Cy y 0 20f
Cyn yn 0 20f
.nodeset v(y)={vdd} v(yn)=0 v(xdut.ln)=0 v(xdut.lp)={vdd}

.options reltol=1e-6 abstol=1e-16
.csparam vdd_run = {vdd}
.csparam half = {vdd / 2}

.control
set num_threads=1

* precharged, with the SR latch holding
op
let leak_low_pa = i(vmeas) * 1e12
let low_ok = (v(xdut.ln) gt half) * (v(xdut.lp) gt half) * (abs(v(y) - v(yn)) gt half)
set leak_low = "$&leak_low_pa"
set low_ok = "$&low_ok"

* latched after the decision
alter vstb dc = $&vdd_run
op
let leak_high_pa = i(vmeas) * 1e12
let high_ln = v(xdut.ln)
let high_y = v(y)
let held = $low_ok * (high_y gt half) * (high_ln lt half)
let leak_low_pa = $leak_low
echo "held = $&held"
if held eq 1
  let idd_ua = max(leak_low_pa, leak_high_pa) * 1e-6
  echo "leak_low_pa = $&leak_low_pa"
  echo "leak_high_pa = $&leak_high_pa"
  echo "idd_ua = $&idd_ua"
end
.endc

.end
