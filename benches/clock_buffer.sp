clock buffer duty, delay, gating and current at 50 MHz
.options method=gear reltol=1e-4
.csparam vdd_cs = {vdd}

* supplies, the buffer's analog and controller-clock parts on their own sources
Vbuf vbuf 0 {vdd}
Vclock vclock 0 {vdd}
Vdda vdda 0 {vdd}

* 50 MHz clock through 1 kohm with 200 ps edges
Vck ck_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
Rck ck_src clk_in 1k

* enable low for the first 60 ns, raised slowly in the middle of a high phase
Ven en 0 pwl(0 0 66n 0 68n {vdd})

Xbuf clk_in en clk_cmp clk_ctrl vbuf vclock 0 clock_buffer

* loads: the comparator clock pin and the controller's routed clock net
Xcmp clk_cmp inp inn outp outn vdda 0 comparator
Vinp inp 0 0.601
Vinn inn 0 0.6
Cctrl clk_ctrl 0 28f

.save v(clk_in) v(clk_cmp) v(clk_ctrl) v(en) i(Vbuf) i(Vclock)
.tran 10p 245n

.control
run
let half = vdd_cs / 2
let low = 0.1 * vdd_cs
let high = 0.9 * vdd_cs

* clk_cmp must stay low while en is low
meas tran gated_max max v(clk_cmp) from=1n to=65n

* steady clocking from 85 ns
meas tran in_rise when v(clk_in)=$&half rise=1 td=85n
meas tran in_fall when v(clk_in)=$&half fall=1 td=$&in_rise
meas tran cmp_rise when v(clk_cmp)=$&half rise=1 td=$&in_rise
meas tran cmp_fall when v(clk_cmp)=$&half fall=1 td=$&cmp_rise
meas tran cmp_next when v(clk_cmp)=$&half rise=1 td=$&cmp_fall
meas tran ctrl_fall when v(clk_ctrl)=$&half fall=1 td=$&in_rise
meas tran ctrl_rise when v(clk_ctrl)=$&half rise=1 td=$&ctrl_fall
meas tran ctrl_next when v(clk_ctrl)=$&half fall=1 td=$&ctrl_rise
meas tran ibuf avg i(Vbuf) from=85n to=245n
meas tran iclock avg i(Vclock) from=85n to=245n

* controller clock edges, and its rising (capture) edge after the comparator fires
meas tran ctrl_low_up when v(clk_ctrl)=$&low rise=1 td=$&ctrl_fall
meas tran ctrl_high_up when v(clk_ctrl)=$&high rise=1 td=$&ctrl_fall
meas tran ctrl_high_down when v(clk_ctrl)=$&high fall=1 td=$&ctrl_rise
meas tran ctrl_low_down when v(clk_ctrl)=$&low fall=1 td=$&ctrl_rise

let duty_cmp_pct = 100 * (cmp_fall - cmp_rise) / (cmp_next - cmp_rise)
let duty_ctrl_pct = 100 * (ctrl_next - ctrl_rise) / (ctrl_next - ctrl_fall)
let delay_cmp_ns = (cmp_rise - in_rise) * 1e9
let delay_ctrl_ns = (ctrl_fall - in_rise) * 1e9
let gated_max_v = gated_max
let current_ua = -ibuf * 1e6
let ctrl_current_ua = -iclock * 1e6
let ctrl_rise_ns = (ctrl_high_up - ctrl_low_up) * 1e9
let ctrl_fall_ns = (ctrl_low_down - ctrl_high_down) * 1e9
let ctrl_edge_ns = max(ctrl_rise_ns, ctrl_fall_ns)
let capture_delay_ns = (ctrl_rise - cmp_rise) * 1e9
echo "duty_cmp_pct = $&duty_cmp_pct"
echo "duty_ctrl_pct = $&duty_ctrl_pct"
echo "delay_cmp_ns = $&delay_cmp_ns"
echo "delay_ctrl_ns = $&delay_ctrl_ns"
echo "gated_max_v = $&gated_max_v"
echo "current_ua = $&current_ua"
echo "ctrl_current_ua = $&ctrl_current_ua"
echo "ctrl_edge_ns = $&ctrl_edge_ns"
echo "capture_delay_ns = $&capture_delay_ns"
.endc
.end
