clkgen phase order, non-overlap, delays, phase widths and supply current

* the loads of every output, its switches' gates and wiring, written by skold build
.include $ROOT/build/benches/logic_loads.inc

.param period = 7.8125u
.param half = {vdd / 2}

* CLK rises at 0.5 and 1.5 periods and falls at 1; RST is released at 0.6
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
Vrst rst 0 pwl(0 {vdd} {0.6 * period} {vdd} {0.6 * period + 1n} 0)

Xdut clk rst a an b bn ad adn bd bdn stb vdd vss clkgen
Ca a 0 {c_a}
Can an 0 {c_an}
Cb b 0 {c_b}
Cbn bn 0 {c_bn}
Cad ad 0 {c_ad}
Cadn adn 0 {c_adn}
Cbd bd 0 {c_bd}
Cbdn bdn 0 {c_bdn}
Cstb stb 0 {c_stb}

* A step of at most 2 ns and trtol 1 place enough points on every 1 ns edge for its
* 10 % and 90 % crossings; the default trtol of 7 left gaps that read an edge up to 2 ns long.
.options trtol=1
.csparam mid = {half}
.csparam high = {0.9 * vdd}
.csparam low = {0.1 * vdd}
.csparam t_a_up0 = {0.5 * period}
.csparam t_ab = {period}
.csparam t_ba = {1.5 * period}
.csparam t_cycle0 = {0.75 * period}
.csparam t_end = {1.75 * period}
.csparam t_hold0 = {0.05 * period}
.csparam t_hold1 = {0.55 * period}
.csparam cycle = {period}

.control
set num_threads=1
tran 50p $&t_end 0 2n

* edges of the A to B change at 1 period
meas tran a_fall when v(a)=$&mid fall=1 td=$&t_ab
meas tran ad_fall when v(ad)=$&mid fall=1 td=$&t_ab
meas tran b_rise when v(b)=$&mid rise=1 td=$&t_ab
meas tran bd_rise when v(bd)=$&mid rise=1 td=$&t_ab
meas tran stb_rise when v(stb)=$&mid rise=1 td=$&t_ab

* edges of the B to A change at 1.5 periods
meas tran b_fall when v(b)=$&mid fall=1 td=$&t_ba
meas tran bd_fall when v(bd)=$&mid fall=1 td=$&t_ba
meas tran a_rise when v(a)=$&mid rise=1 td=$&t_ba
meas tran ad_rise when v(ad)=$&mid rise=1 td=$&t_ba
meas tran stb_fall when v(stb)=$&mid fall=1 td=$&t_ba

* the A phase before, for the widths of A and AD
meas tran a_rise0 when v(a)=$&mid rise=1 td=$&t_a_up0
meas tran ad_rise0 when v(ad)=$&mid rise=1 td=$&t_a_up0

* AD's fall at the tswitch, 90 % to 10 %
meas tran ad_90 when v(ad)=$&high fall=1 td=$&t_ab
meas tran ad_10 when v(ad)=$&low fall=1 td=$&t_ab

* every other phase edge of the two changes, 90 % to 10 % and 10 % to 90 %
meas tran a_90 when v(a)=$&high fall=1 td=$&t_ab
meas tran a_10 when v(a)=$&low fall=1 td=$&t_ab
meas tran b_10 when v(b)=$&low rise=1 td=$&t_ab
meas tran b_90 when v(b)=$&high rise=1 td=$&t_ab
meas tran bd_10 when v(bd)=$&low rise=1 td=$&t_ab
meas tran bd_90 when v(bd)=$&high rise=1 td=$&t_ab
meas tran b_90f when v(b)=$&high fall=1 td=$&t_ba
meas tran b_10f when v(b)=$&low fall=1 td=$&t_ba
meas tran bd_90f when v(bd)=$&high fall=1 td=$&t_ba
meas tran bd_10f when v(bd)=$&low fall=1 td=$&t_ba
meas tran a_10r when v(a)=$&low rise=1 td=$&t_ba
meas tran a_90r when v(a)=$&high rise=1 td=$&t_ba
meas tran ad_10r when v(ad)=$&low rise=1 td=$&t_ba
meas tran ad_90r when v(ad)=$&high rise=1 td=$&t_ba

meas tran x_a when v(a)=$&mid fall=1 td=$&t_ab
meas tran x_p when v(xdut.a_p)=$&mid fall=1 td=$&t_ab
meas tran x_m when v(xdut.a_m)=$&mid rise=1 td=$&t_ab
meas tran x_ds when v(xdut.a_ds)=$&mid fall=1 td=$&t_ab
meas tran x_dr when v(xdut.a_dr)=$&mid rise=1 td=$&t_ab
meas tran x_dq when v(xdut.a_dq)=$&mid fall=1 td=$&t_ab
meas tran x_dn when v(xdut.a_dn)=$&mid rise=1 td=$&t_ab
meas tran x_ad when v(ad)=$&mid fall=1 td=$&t_ab
meas tran x_gs when v(xdut.a_gs)=$&mid fall=1 td=$&t_ab
meas tran x_rel when v(xdut.rel_a)=$&mid fall=1 td=$&t_ab
meas tran x_b0 when v(xdut.b_0)=$&mid rise=1 td=$&t_ab
meas tran x_b when v(b)=$&mid rise=1 td=$&t_ab
* STB while RST is high, over the first B phase
meas tran stb_held max v(stb) from=$&t_hold0 to=$&t_hold1

* supply over one cycle that holds both changes
meas tran q_vdd integ i(vdd) from=$&t_cycle0 to=$&t_end

* least and greatest of two as 0.5 (a + b -+ |a - b|), since ngspice has no two-argument min
let first_up = 0.5 * (b_rise + bd_rise - abs(b_rise - bd_rise))
let last_down = 0.5 * (a_fall + ad_fall + abs(a_fall - ad_fall))
let gap_ab = first_up - last_down
let first_up = 0.5 * (a_rise + ad_rise - abs(a_rise - ad_rise))
let last_down = 0.5 * (b_fall + bd_fall + abs(b_fall - bd_fall))
let gap_ba = first_up - last_down
let nonoverlap_ns = 0.5 * (gap_ab + gap_ba - abs(gap_ab - gap_ba)) * 1e9
let down = ad_fall - a_fall
let up = ad_rise - a_rise
let delay_a_ns = 0.5 * (down + up - abs(down - up)) * 1e9
let down = bd_fall - b_fall
let up = bd_rise - b_rise
let delay_b_ns = 0.5 * (down + up - abs(down - up)) * 1e9
let delay_ns = 0.5 * (delay_a_ns + delay_b_ns - abs(delay_a_ns - delay_b_ns))
let width_a = a_fall - a_rise0
let width_ad = ad_fall - ad_rise0
let width_b = b_fall - b_rise
let width_bd = bd_fall - bd_rise
let narrow_a = 0.5 * (width_a + width_ad - abs(width_a - width_ad))
let narrow_b = 0.5 * (width_b + width_bd - abs(width_b - width_bd))
let phase_ns = 0.5 * (narrow_a + narrow_b - abs(narrow_a - narrow_b)) * 1e9
let ad_fall_ns = (ad_10 - ad_90) * 1e9
let edges = a_10 - a_90
let edges = 0.5 * (edges + (b_90 - b_10) + abs(edges - (b_90 - b_10)))
let edges = 0.5 * (edges + (bd_90 - bd_10) + abs(edges - (bd_90 - bd_10)))
let edges = 0.5 * (edges + (b_10f - b_90f) + abs(edges - (b_10f - b_90f)))
let edges = 0.5 * (edges + (bd_10f - bd_90f) + abs(edges - (bd_10f - bd_90f)))
let edges = 0.5 * (edges + (a_90r - a_10r) + abs(edges - (a_90r - a_10r)))
let edges = 0.5 * (edges + (ad_90r - ad_10r) + abs(edges - (ad_90r - ad_10r)))
let edges = 0.5 * (edges + (ad_10 - ad_90) + abs(edges - (ad_10 - ad_90)))
let edge_ns = edges * 1e9
let first = (a_fall lt ad_fall) and (ad_fall lt b_rise) and (b_rise lt bd_rise)
let strobe = (ad_fall lt stb_rise) and (stb_rise lt bd_rise)
let second = (b_fall lt bd_fall) and (bd_fall lt a_rise) and (a_rise lt ad_rise)
let release = (stb_fall lt a_rise)
let order = first and strobe and second and release
let rst_hold = stb_held lt $&low
let idd_ua = -q_vdd / $&cycle * 1e6
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "delay_a_ns = $&delay_a_ns"
echo "delay_b_ns = $&delay_b_ns"
echo "delay_ns = $&delay_ns"
echo "phase_ns = $&phase_ns"
echo "ad_fall_ns = $&ad_fall_ns"
echo "edge_ns = $&edge_ns"
echo "order = $&order"
echo "rst_hold = $&rst_hold"
echo "idd_ua = $&idd_ua"
.endc

.end
