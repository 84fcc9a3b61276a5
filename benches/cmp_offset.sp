cmp input-referred offset by bisection

* INN at VCMX and INP at VCMX plus vdiff, which the control block moves
* Each try starts precharged, strobes at 2 ns with a 1 ns edge and reads Y and YN at 25 ns.
* The SR latch starts with Y low, so that the operating point does not settle at its
* metastable middle.
.param vcm = 1.5
Vinn inn 0 {vcm}
Vdiff inp inn dc 0
Vstb stb 0 pwl(0 0 2n 0 3n {vdd})

Vdd vdd 0 {vdd}
Xdut inp inn stb y yn vdd 0 cmp

* edrv's gates and the wiring on each output, as cmp.load_ff of the spec
Cy y 0 20f
Cyn yn 0 20f
.ic v(y)=0 v(yn)={vdd}

.options reltol=1e-4 abstol=1e-14
.csparam half = {vdd / 2}
* the search spans +-span V in steps halved to the last one's resolution
.csparam span = 0.3
.csparam steps = 12

.control
set num_threads=1

* Every tran opens a plot of its own, where vectors of the last one cannot be read, so the
* search keeps its state in variables.
* the search must start from a low decision at -span and a high one at +span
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

* halve the span, keeping the low decision below and the high one above
set undecided = 0
repeat $&steps
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vdiff dc = $middle
  tran 50p 25n 0 250p
  meas tran y_end find v(y) at=25n
  meas tran yn_end find v(yn) at=25n
  let count = $undecided + (abs(y_end - yn_end) lt half)
  set undecided = "$&count"
  if y_end gt yn_end
    set high = $middle
  else
    set low = $middle
  end
end

* Single strobes are no running point, so idd_ua comes from cmp_decide, which clocks at fs.
let resolution_uv = ($high - $low) * 1e6
echo "undecided = $undecided"
echo "resolution_uv = $&resolution_uv"
if $bracketed eq 1
  let offset_mv = ($low + $high) / 2 * 1e3
  echo "offset_mv = $&offset_mv"
end
.endc

.end
