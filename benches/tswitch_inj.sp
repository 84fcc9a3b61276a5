tswitch turn-off charge into a floating DMID

* sensor, DMID parasitic and the CDS capacitor
* build/noise/network.spice carries c_sum, c_pmid and c_cds of the sizing, written by skold noise.
.include ../build/noise/network.spice
.param c0 = {c_sum / 2}
.param cp_mid = {c_pmid}
.param vcmr = 1.5

* phase edges
* A_d falls at t_edge and its antiphase rises skew later, each in edge from rail to rail.
.param t_edge = 100n
.param t_read = 400n
.param edge = 1n
.param skew = 0

* Ground is placed at VCMR and the rails are moved by -vcmr, so that the tolerances act on
* the DMID step of some 100 uV rather than on 1.5 V.
Vdd vdd 0 {vdd - vcmr}
Vss vss 0 {-vcmr}
Va a 0 pwl(0 {vdd - vcmr} {t_edge} {vdd - vcmr} {t_edge + edge} {-vcmr})
Vab ab 0 pwl(0 {-vcmr} {t_edge + skew} {-vcmr} {t_edge + skew + edge} {vdd - vcmr})

* outer electrodes at rest, DP low and DN high
Vdp dp 0 {-vcmr}
Vdn dn 0 {vdd - vcmr}
Csensor_p dp dmid {c0}
Csensor_n dn dmid {c0}
Cp_mid dmid vss {cp_mid}

* Vsense carries every charge that the cell puts on DMID
Xdut dmid_pin 0 a ab vdd vss tswitch
Vsense dmid_pin dmid 0

* summing node held at VCMX by an ideal integrator
* VCMX is taken equal to VCMR, which moves no charge through C_cds. C_int1 only turns the
* charge through C_cds into a voltage, so its value here is arbitrary.
Ccds dmid s {c_cds}
Cint1 s out 10p
Rdc s out 1T
Eamp out 0 0 s 1e6

.options reltol=1e-5 vntol=1e-10 abstol=1e-14 chgtol=1e-18
.csparam vdd_run = {vdd}
.csparam sum_c = {2 * c0}
.csparam share = {c_cds / (2 * c0 + cp_mid + c_cds)}
.csparam t_before = {t_edge - 10n}
.csparam t_after = {t_read}

.control
set num_threads=1
tran 5p $&t_after 0 20p

* read DMID and the integrator before and after the edge
meas tran dmid_before find v(dmid) at=$&t_before
meas tran dmid_after find v(dmid) at=$&t_after
meas tran out_before find v(out) at=$&t_before
meas tran out_after find v(out) at=$&t_after
meas tran q_pin integ i(vsense) from=$&t_before to=$&t_after

* refer the charge through C_cds back to DMID and to x
* A charge q on the floating DMID is worth 2 q / (VDD sumC) in x, and 1 %FS is 0.005 in x.
let q_cds = -10p * (out_after - out_before)
let q_dmid = q_cds / share
let inj_fc = q_dmid * 1e15
let inj_pin_fc = q_pin * 1e15
let dmid_step_uv = (dmid_after - dmid_before) * 1e6
let inj_pct_fs = 200 * 2 * q_dmid / (vdd_run * sum_c)
echo "inj_fc = $&inj_fc"
echo "inj_pin_fc = $&inj_pin_fc"
echo "dmid_step_uv = $&dmid_step_uv"
echo "inj_pct_fs = $&inj_pct_fs"
.endc

.end
