window comparators: VOUT thresholds through the divider taps, and decision time 20 mV past each
* trtol at 1, as XSPICE sets it in the regulator decks, and as the threshold bench needs it.
* Trapezoidal integration as there, with the same thresholds as gear within 0.001 mV (tt).
.options method=trap reltol=1e-4 trtol=1

* Each ramp sweeps 60 mV either side of the ideal trip, 6 mV a clock outside 12 mV and 2 mV a
* clock inside it: the fine part holds twenty samples' thresholds (sigma 2 to 4 mV) to 1 mV, the
* two crossings' mean to better than that, and the coarse part still finds a trip that is a
* divider segment away (25 to 50 mV).
.param coarse = 60m
.param fine = 12m
.param period = 20n
.param outer = {8*period}
.param inner = {12*period}
.param sweep = {2*outer + inner}
.param start = 200n
.param low_trip = {0.6/0.75}
.param high_trip = {0.6/0.55}
.csparam vdd_cs = {vdd}
.csparam start_cs = {start}
.csparam stop_cs = {start + 2*sweep}
.csparam low_ideal = {low_trip}
.csparam high_ideal = {high_trip}

* supply
Vdda vdda 0 {vdd}

* 50 MHz clock through 1 kohm with 200 ps edges
Vck ck_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
Rck ck_src clk_in 1k
Ven en 0 {vdd}
Xbuf clk_in en clk_cmp clk_ctrl vdda vdda 0 clock_buffer
Cctrl clk_ctrl 0 28f

* reference, 0.6 V through 1 kohm onto the filter, and the windows' own node behind it
Vref ref_src 0 0.6
Rref ref_src vref 1k
Xref vref 0 ref_filter
Xwindow_ref vref window_ref 0 window_reference

* low window: VOUT ramps down through its threshold and then up, and at the end steps 20 mV
* below it while the clock is low. The main comparator, held in reset, loads fb.
Vlow vout_low 0 pwl(0 {low_trip+coarse} {start} {low_trip+coarse}
+ {start+outer} {low_trip+fine} {start+outer+inner} {low_trip-fine} {start+sweep} {low_trip-coarse}
+ {start+sweep+outer} {low_trip-fine} {start+sweep+outer+inner} {low_trip+fine}
+ {start+2*sweep} {low_trip+coarse} {start+2*sweep+215n} {low_trip+coarse}
+ {start+2*sweep+216n} {low_trip-20m})
Xdiv_low vout_low fb_low tap_low_low tap_high_low 0 divider
Xmain_low 0 vref fb_low main_low_p main_low_n vdda 0 comparator
Xcmp_low clk_cmp window_ref tap_low_low low_now low_off vdda 0 comparator
Xlat_low low_now low_off low low_b vdda 0 sr_latch

* high window, the same up through its threshold
Vhigh vout_high 0 pwl(0 {high_trip-coarse} {start} {high_trip-coarse}
+ {start+outer} {high_trip-fine} {start+outer+inner} {high_trip+fine} {start+sweep} {high_trip+coarse}
+ {start+sweep+outer} {high_trip+fine} {start+sweep+outer+inner} {high_trip-fine}
+ {start+2*sweep} {high_trip-coarse} {start+2*sweep+215n} {high_trip-coarse}
+ {start+2*sweep+216n} {high_trip+20m})
Xdiv_high vout_high fb_high tap_low_high tap_high_high 0 divider
Xmain_high 0 vref fb_high main_high_p main_high_n vdda 0 comparator
Xcmp_high clk_cmp tap_high_high window_ref high_now high_off vdda 0 comparator
Xlat_high high_now high_off high high_b vdda 0 sr_latch

* controller input loads, both outputs of each latch
Clow low 0 3f
Chigh high 0 3f
Clow_b low_b 0 3f
Chigh_b high_b 0 3f

.save v(vout_low) v(vout_high) v(low) v(high) v(clk_cmp)
.tran 0.5n {start+2*sweep+300n}

.control
run
let half = vdd_cs / 2

* thresholds from the two crossings of each latch output
meas tran t_low_on when v(low)=$&half rise=1 td=$&start_cs
meas tran t_low_off when v(low)=$&half fall=1 td=$&t_low_on
meas tran v_low_on find v(vout_low) at=$&t_low_on
meas tran v_low_off find v(vout_low) at=$&t_low_off
meas tran t_high_on when v(high)=$&half rise=1 td=$&start_cs
meas tran t_high_off when v(high)=$&half fall=1 td=$&t_high_on
meas tran v_high_on find v(vout_high) at=$&t_high_on
meas tran v_high_off find v(vout_high) at=$&t_high_off
let low_trip_v = (v_low_on + v_low_off) / 2
let high_trip_v = (v_high_on + v_high_off) / 2
let low_error_mv = (low_trip_v - low_ideal) * 1000
let high_error_mv = (high_trip_v - high_ideal) * 1000

* decision 20 mV past each threshold, from the first clock edge after the step
let step_cs = stop_cs + 217n
meas tran t_edge when v(clk_cmp)=$&half rise=1 td=$&step_cs
meas tran t_low_dec when v(low)=$&half rise=1 td=$&t_edge
meas tran t_high_dec when v(high)=$&half rise=1 td=$&t_edge
let low_delay_ns = (t_low_dec - t_edge) * 1e9
let high_delay_ns = (t_high_dec - t_edge) * 1e9
let delay_ns = max(low_delay_ns, high_delay_ns)

echo "low_trip_v = $&low_trip_v"
echo "high_trip_v = $&high_trip_v"
echo "low_error_mv = $&low_error_mv"
echo "high_error_mv = $&high_error_mv"
echo "low_delay_ns = $&low_delay_ns"
echo "high_delay_ns = $&high_delay_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
