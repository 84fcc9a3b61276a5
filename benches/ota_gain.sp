ota1 open-loop gain

* feed supply and bias
* Keep Ibn and Ibp equal to ibn_ua and ibp_ua in the [ota1] section of the default spec, because the bias diodes MBN and MBP size every mirror from them.
Vdd vdd 0 {vdd}
Ibn vdd ibn 2.0u
Ibp ibp 0 2.25u

* drive the input at VCMX
Vinp inp 0 dc 1.5 ac 1

* close the loop at DC only
* The 1 GH inductor lets the output rest at VCMX and opens the loop from 0.1 Hz up, while 1 F holds INN at AC ground.
Lfeedback out inn 1G
Cground inn 0 1

* load with the integrator
* 4 pF stands for int1's phase-B load, which is C_int1 (about 11 pF) in series with the summing node plus C_s2 and wiring, until the capacitors are sized.
Cload out 0 4p

Xdut inp inn out ibn ibp vdd 0 ota1

.control
set num_threads=1

* check the quiescent output
op
let out_dc_v = v(out)
echo "out_dc_v = $&out_dc_v"

* measure gain, unity-gain frequency and phase margin
ac dec 50 0.1 1G
let gain = v(out)/v(inp)
let gain_mag_db = db(gain)
let margin = 180 + 180/pi*cph(gain)
meas ac gain_db find gain_mag_db at=1
meas ac ugbw_hz when gain_mag_db=0
meas ac pm_deg find margin when gain_mag_db=0
.endc

.end
