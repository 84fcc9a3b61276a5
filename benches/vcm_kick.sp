vcm reset level under the electrode kicks of x = +-0.5

* sensor, DMID parasitic and the CDS capacitor of the sizing, written by skold noise
.include ../build/noise/network.spice
.param c0 = {c_sum / 2}
.param x = 0.5
.param side = {x > 0 ? 1 : 0}

* bias currents of the vcm cell, the [bias] values of the spec
.param ivr = 0.25u
.param ivx = 0.25u

* phases: A and B of half a cycle less 40 ns, AD and BD 10 ns later, 30 ns from AD to B
.param period = 7.8125u
.param high = {period / 2 - 40n}
.param delay = 10n
.param edge = 2n
* the stepping electrode returns this long after the tswitch closes, so that the tswitch has
* carried nearly the whole of DMID's phase-B step onto VCMR before the return takes it back
.param lag = 1u
.param cycles = 32

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Va a 0 pulse(0 {vdd} 0 {edge} {edge} {high} {period})
Vad ad 0 pulse(0 {vdd} {delay} {edge} {edge} {high} {period})
Vadn adn 0 pulse({vdd} 0 {delay} {edge} {edge} {high} {period})

* y over four cycles: +1, +1, +1, -1 at x = +0.5 and the reverse at x = -0.5. Each window k is
* high from BD's rise in cycle k to the electrode's return in cycle k + 1.
.param step_on = {period / 2 + delay}
Vw0 w0 0 pulse(0 1 {step_on} {edge} {edge} {period / 2 + lag} {4 * period})
Vw1 w1 0 pulse(0 1 {step_on + period} {edge} {edge} {period / 2 + lag} {4 * period})
Vw2 w2 0 pulse(0 1 {step_on + 2 * period} {edge} {edge} {period / 2 + lag} {4 * period})
Vw3 w3 0 pulse(0 1 {step_on + 3 * period} {edge} {edge} {period / 2 + lag} {4 * period})
Bdp dp 0 v = {vdd} * ({side} * v(w3) + (1 - {side}) * (v(w0) + v(w1) + v(w2)))
Bdn dn 0 v = {vdd} * (1 - {side} * (v(w0) + v(w1) + v(w2)) - (1 - {side}) * v(w3))

* sensor and DMID; ota1 holds the summing node at VCMX
Csensor_p dp dmid {c0 * (1 + x)}
Csensor_n dn dmid {c0 * (1 - x)}
Cp_mid dmid 0 {c_pmid}
Ccds dmid s {c_cds}
Vs s 0 1.5

Xsw dmid vcmr ad adn vdd 0 tswitch
Xvcm vcmr vcmx 0 vcm
Xcr vcmr 0 0 cvcmr
Xcx vcmx 0 0 cvcmx

* IVR and IVX at the [bias] values through ammeters. The bias cell itself would take a run from
* about 4 s to 21 s, and vcm_dc holds the levels on it.
Ivr vddb ivr {ivr}
Ivx vddb ivx {ivx}
Vivr ivr vcmr 0
Vivx ivx vcmx 0

.csparam t_stop = {cycles * period}
.csparam t_step = {period / 400}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the level before any kick
op
let vcmr_dc = v(vcmr)
echo "vcmr_dc = $&vcmr_dc"
wrdata vcm_kick_op.dat v(vcmr) v(vcmx)

tran $&t_step $&t_stop 0 $&t_step
wrdata vcm_kick.dat v(vcmr) v(dmid) i(vivr) i(vivx)
.endc

.end
