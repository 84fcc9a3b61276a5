* int1 noise in its phase-A and phase-B networks

* capacitors and bias from the build, and the cells
.include ../build/noise/network.spice
.include ../netlists/ota1.spice
.include ../netlists/tgate.spice
.include ../netlists/tswitch.spice

* feed the supply, the quiet reference VCMX and the reset level VCMR
Vdd vdd 0 {vdd}
Vcmx vcmx 0 dc {vcm} ac 1
Vcmr vcmr 0 dc {vcm}

* phase A: ota1 in unity gain through s_fb, C_cds to DMID, the tswitch on
Ibna vdd ibna {ibn}
Ibpa ibpa 0 {ibp}
Xota_a vcmx sa outa ibna ibpa vdd 0 ota1
Xsfb_a outa sa vdd 0 vdd 0 tgate
Ccds_a sa da {c_cds}
Csum_a da 0 {c_sum}
Cpmid_a da 0 {c_pmid}
Xtsw_a da vcmr vdd 0 vdd 0 tswitch

* DMID's charge over 1 pF: (sum C + C_p,mid) v(da) + C_cds v(da, sa)
Echarge_a charge_a half_a da 0 {(c_sum + c_pmid) / 1p}
Ehalf_a half_a 0 da sa {c_cds / 1p}

* phase B: C_int1 closes the loop through s_int, DMID floats, C_s2 loads the output
* The electrodes hang on Vel, so that a unit of x is VDD/2 on Vel. The 1 GH inductors set the
* DC levels that the held charges set in the circuit, and are open from 1 Hz up.
Ibnb vdd ibnb {ibn}
Ibpb ibpb 0 {ibp}
Xota_b vcmx sb outb ibnb ibpb vdd 0 ota1
Xsint_b outb pb vdd 0 vdd 0 tgate
Cint1_b sb pb {c_int1}
Ccds_b sb db {c_cds}
Csum_b db el {c_sum}
Cpmid_b db 0 {c_pmid}
Xtsw_b db vcmr 0 vdd vdd 0 tswitch
Cs2_b outb 0 {c_s2}
Vel el 0 dc 0 ac 1
Lhold_s outb sb 1G
Lhold_d db vcmr 1G

.control
set num_threads=1
set filetype=ascii

* integrate from 1 kHz to 10 GHz, as skold does
* each run leaves its spectra in the first of its two plots
noise v(sa,da) vcmx dec 50 1k 10g 1
noise v(charge_a) vcmx dec 50 1k 10g 1
noise v(sb,pb) vel dec 50 1k 10g 1
setplot noise1
write phase_a.raw all
setplot noise3
write reset.raw all
setplot noise5
write phase_b.raw all
.endc

.end
