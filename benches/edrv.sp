edrv electrode settling, edge skew, bit logic and supply current

* the electrode and dac2 gate loads, written by skold build from the sizing
.include $ROOT/build/benches/logic_loads.inc

.param period = 7.8125u
.param half = {vdd / 2}

* AD is high from 10 ns to 100 ns before the middle of each cycle, BD from 10 ns after the
* middle to 100 ns before the end. Y is low in the first cycle, so DP steps at BD and returns at
* the next AD, and high from 40 ns before the second BD, so DN steps and returns.
.param t_ad = 10n
.param t_bd = {period / 2 + 10n}
.param width = {period / 2 - 110n}
.param t_y = {1.5 * period - 30n}

* The first instance has its ground at VSS and the second at VDD, so that each settles
* towards 0 V, where the solver's tolerance is vntol and not reltol of 3 V.
Vdd1 vdd1 0 {vdd}
Vss1 vss1 0 0
Vad1 ad1 0 pulse(0 {vdd} {t_ad} 1n 1n {width} {period})
Vbd1 bd1 0 pulse(0 {vdd} {t_bd} 1n 1n {width} {period})
Vy1 y1 0 pwl(0 0 {t_y} 0 {t_y + 1n} {vdd})
Xdut1 y1 ad1 bd1 dp1 dn1 upb1 down1 vdd1 vss1 edrv
Cdp1 dp1 0 {c_electrode}
Cdn1 dn1 0 {c_electrode}
Cupb1 upb1 0 {c_upb}
Cdown1 down1 0 {c_down}

Vdd2 vdd2 0 0
Vss2 vss2 0 {-vdd}
Vad2 ad2 0 pulse({-vdd} 0 {t_ad} 1n 1n {width} {period})
Vbd2 bd2 0 pulse({-vdd} 0 {t_bd} 1n 1n {width} {period})
Vy2 y2 0 pwl(0 {-vdd} {t_y} {-vdd} {t_y + 1n} 0)
Xdut2 y2 ad2 bd2 dp2 dn2 upb2 down2 vdd2 vss2 edrv
Cdp2 dp2 0 {c_electrode}
Cdn2 dn2 0 {c_electrode}
Cupb2 upb2 0 {c_upb}
Cdown2 down2 0 {c_down}

.options reltol=1e-4 vntol=1e-10 abstol=1e-15 trtol=1
.csparam mid = {half}
.csparam settle = 1e-6
.csparam t_first = {period / 4}
.csparam t_step_p = {t_bd - 5n}
.csparam t_back_p = {period + t_ad - 5n}
.csparam t_step_n = {period + t_bd - 5n}
.csparam t_back_n = {2 * period + t_ad - 5n}
.csparam t_end = {2 * period + period / 4}
.csparam cycles = 2
.csparam cycle = {period}
.csparam hold_p = {period - 50n}
.csparam hold_n = {2 * period - 50n}
.csparam in_b1 = {0.75 * period}
.csparam in_a2 = {1.25 * period}
.csparam in_b2 = {1.75 * period}
.csparam in_a3 = {2.2 * period}
.csparam high = {0.9 * vdd}
.csparam low = {0.1 * vdd}

.control
set num_threads=1
tran 50p $&t_end 0 5n

* input edges at mid-rail
meas tran bd_up1 when v(bd1)=$&mid rise=1 td=$&t_step_p
meas tran ad_up2 when v(ad1)=$&mid rise=1 td=$&t_back_p
meas tran bd_up2 when v(bd1)=$&mid rise=1 td=$&t_step_n
meas tran ad_up3 when v(ad1)=$&mid rise=1 td=$&t_back_n

* electrode edges at mid-rail: DP steps and returns in the first cycle, DN in the second
meas tran dp_up when v(dp1)=$&mid rise=1 td=$&t_step_p
meas tran dp_down when v(dp1)=$&mid fall=1 td=$&t_back_p
meas tran dn_down when v(dn1)=$&mid fall=1 td=$&t_step_n
meas tran dn_up when v(dn1)=$&mid rise=1 td=$&t_back_n

* within 1 uV of the rail: falls on the first instance, rises on the second
meas tran dp_down_set when v(dp1)=$&settle fall=1 td=$&t_back_p
meas tran dn_down_set when v(dn1)=$&settle fall=1 td=$&t_step_n
meas tran dp_up_set when v(dp2)=-$&settle rise=1 td=$&t_step_p
meas tran dn_up_set when v(dn2)=-$&settle rise=1 td=$&t_back_n

* levels in each phase and while the latch holds between BD and AD
meas tran dp_b1 find v(dp1) at=$&in_b1
meas tran dn_b1 find v(dn1) at=$&in_b1
meas tran upb_b1 find v(upb1) at=$&in_b1
meas tran down_b1 find v(down1) at=$&in_b1
meas tran dp_hold find v(dp1) at=$&hold_p
meas tran dp_a2 find v(dp1) at=$&in_a2
meas tran dn_a2 find v(dn1) at=$&in_a2
meas tran down_a2 find v(down1) at=$&in_a2
meas tran dp_b2 find v(dp1) at=$&in_b2
meas tran dn_b2 find v(dn1) at=$&in_b2
meas tran upb_b2 find v(upb1) at=$&in_b2
meas tran down_b2 find v(down1) at=$&in_b2
meas tran dn_hold find v(dn1) at=$&hold_n
meas tran dp_a3 find v(dp1) at=$&in_a3
meas tran dn_a3 find v(dn1) at=$&in_a3
meas tran upb_a3 find v(upb1) at=$&in_a3

* supply of the first instance over two cycles
meas tran q_vdd integ i(vdd1) from=$&t_first to=$&t_end

let step_dp = dp_up - bd_up1
let step_dn = dn_down - bd_up2
let back_dp = dp_down - ad_up2
let back_dn = dn_up - ad_up3
let skew_step = abs(step_dp - step_dn)
let skew_back = abs(back_dp - back_dn)
let skew_ns = 0.5 * (skew_step + skew_back + abs(skew_step - skew_back)) * 1e9
let delay_ns = 0.5 * (step_dp + step_dn + abs(step_dp - step_dn)) * 1e9
let dp_settle_up = dp_up_set - bd_up1
let dp_settle_down = dp_down_set - ad_up2
let dn_settle_down = dn_down_set - bd_up2
let dn_settle_up = dn_up_set - ad_up3
let dp_settle_ns = 0.5 * (dp_settle_up + dp_settle_down + abs(dp_settle_up - dp_settle_down)) * 1e9
let dn_settle_ns = 0.5 * (dn_settle_up + dn_settle_down + abs(dn_settle_up - dn_settle_down)) * 1e9
let settle_ns = 0.5 * (dp_settle_ns + dn_settle_ns + abs(dp_settle_ns - dn_settle_ns))
let step_b1 = (dp_b1 gt $&high) and (dn_b1 gt $&high) and (upb_b1 gt $&high) and (down_b1 gt $&high)
let back_a2 = (dp_hold gt $&high) and (dp_a2 lt $&low) and (dn_a2 gt $&high) and (down_a2 lt $&low)
let step_b2 = (dp_b2 lt $&low) and (dn_b2 lt $&low) and (upb_b2 lt $&low) and (down_b2 lt $&low)
let back_a3 = (dn_hold lt $&low) and (dp_a3 lt $&low) and (dn_a3 gt $&high) and (upb_a3 gt $&high)
let logic = step_b1 and back_a2 and step_b2 and back_a3
let idd_ua = -q_vdd / ($&cycles * $&cycle) * 1e6
echo "settle_ns = $&settle_ns"
echo "dp_settle_ns = $&dp_settle_ns"
echo "dn_settle_ns = $&dn_settle_ns"
echo "skew_ns = $&skew_ns"
echo "delay_ns = $&delay_ns"
echo "logic = $&logic"
echo "idd_ua = $&idd_ua"
.endc

.end
