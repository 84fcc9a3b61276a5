ota1 open-loop gain on the bias cell

* feed ota1 and ota2 from the bias cell, each on a supply of its own, the vcm outputs held at their levels
Vdd vdd 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vbias vdd_bias 0 {vdd}
Xbias ibn ibp ibn2 ibp2 ivr ivx vdd_bias 0 bias
Vivr ivr 0 1.5
Vivx ivx 0 1.5

* hold ota2 as a follower at VCMX, for its supply current
Xota2 inp out2 out2 ibn2 ibp2 vdd2 0 ota2

* drive the input at VCMX
Vinp inp 0 dc 1.5 ac 1

* close the loop at DC only
* The 1 GH inductor lets the output rest at VCMX and opens the loop from 0.1 Hz up, while 1 F holds INN at AC ground.
Lfeedback out inn 1G
Cground inn 0 1

* load with the integrator, as the ota_gain bench does
Cload out 0 4p

Xdut inp inn out ibn ibp vdd 0 ota1

.control
set num_threads=1

* check the quiescent output
op
let out_dc_v = v(out)
let idd_ua = -i(vbias)*1e6
let ota1_idd_ua = -i(vdd)*1e6
let ota2_idd_ua = -i(vdd2)*1e6
echo "out_dc_v = $&out_dc_v"
echo "idd_ua = $&idd_ua"
echo "ota1_idd_ua = $&ota1_idd_ua"
echo "ota2_idd_ua = $&ota2_idd_ua"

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
