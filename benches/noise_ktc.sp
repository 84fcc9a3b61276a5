* kT/C of the sized tgate sampling onto C_s2

* capacitors and bias from the build, and the cell
.include ../build/noise/network.spice
.include ../netlists/tgate.spice

* feed the supply and hold the sampled side at VCMX
Vdd vdd 0 {vdd}
Vcmx vcmx 0 dc {vcm} ac 1

* sample onto C_s2 with the tgate on
Xsample vcmx sampled vdd 0 vdd 0 tgate
Cs sampled 0 {c_s2}

.control
set num_threads=1
set filetype=ascii

* integrate from 1 kHz to 10 GHz, as skold does
noise v(sampled) vcmx dec 50 1k 10g 1
setplot noise1
write ktc.raw all
.endc

.end
