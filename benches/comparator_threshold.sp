comparator threshold, hysteresis and kickback through the divider and reference filter, beside the windows
* trtol at 1, as XSPICE sets it in the regulator decks. The default of 7 also runs with the
* routed clock load, but its coarser steps moved kick_mv by up to 0.05 mV (ss_cold). Trapezoidal
* integration gives the same threshold and hysteresis as gear, and kick_mv within 0.01 mV, in a
* quarter less time (tt).
.options method=trap reltol=1e-4 trtol=1

.param span = 12m
.param rise_time = 1.2u
.param start = 200n
.csparam vdd_cs = {vdd}
.csparam start_cs = {start}
.csparam low_cs = {start + 0.1*rise_time}
.csparam high_cs = {start + rise_time}

* supply
Vdda vdda 0 {vdd}

* 50 MHz clock through 1 kohm with 200 ps edges
Vck ck_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
Rck ck_src clk_in 1k
Ven en 0 {vdd}
Xbuf clk_in en clk_cmp clk_ctrl vdda vdda 0 clock_buffer
Cctrl clk_ctrl 0 28f

* reference, 0.6 V through 1 kohm onto the filter
Vref ref_src 0 0.6
Rref ref_src vref 1k
Xref vref 0 ref_filter

* output ramp, 0.4 mV a clock up and then down: the two crossings' mean holds the threshold to
* 0.2 mV, against the 4 mV of its row and of its sigma. At tt it reads -0.20 mV against -0.30 mV
* with 0.2 mV a clock, since the kick charge on fb settles through the divider in about 0.5 us.
Vout vout 0 pwl(0 {1-span} {start} {1-span} {start+rise_time} {1+span} {start+2*rise_time} {1-span})
Xdiv vout fb tap_low tap_high 0 divider

Xcmp clk_cmp vref fb outp outn vdda 0 comparator
Xlat outp outn q qb vdda 0 sr_latch

* window comparators beside it, as in the top level, on their own reference node and the taps
Xwindow_ref vref window_ref 0 window_reference
Xlow clk_cmp window_ref tap_low low_now low_off vdda 0 comparator
Xlow_latch low_now low_off low low_b vdda 0 sr_latch
Xhigh clk_cmp tap_high window_ref high_now high_off vdda 0 comparator
Xhigh_latch high_now high_off high high_b vdda 0 sr_latch

* controller input loads
Cq q 0 3f
Cqb qb 0 3f
Clow low 0 3f
Chigh high 0 3f
Clow_b low_b 0 3f
Chigh_b high_b 0 3f

.save v(vout) v(vref) v(fb) v(q) v(clk_cmp) v(outp) v(outn)
.tran 0.5n {start+2*rise_time}

.control
run
let half = vdd_cs / 2

* threshold from the two crossings of the latch output
meas tran t_up when v(q)=$&half fall=1 td=$&start_cs
meas tran t_down when v(q)=$&half rise=1 td=$&t_up
meas tran vout_up find v(vout) at=$&t_up
meas tran vout_down find v(vout) at=$&t_down
let threshold_mv = ((vout_up + vout_down) / 2 - 1) * 1000
let hysteresis_mv = (vout_up - vout_down) * 1000

* differential kick, with the ideal input difference taken out
* It is measured from the clock edge to the decision (either output at half supply) and
* over the whole cycle, once with VOUT low and once with VOUT high.
let kick = v(vref) - v(fb) - 0.6 + 0.6 * v(vout)
let outs = v(outp) + v(outn)
meas tran edge_low when v(clk_cmp)=$&half rise=1 td=$&low_cs
meas tran edge_high when v(clk_cmp)=$&half rise=1 td=$&high_cs
meas tran decided_low when outs=$&half rise=1 td=$&edge_low
meas tran decided_high when outs=$&half rise=1 td=$&edge_high
let cycle_low = edge_low + 20n
let cycle_high = edge_high + 20n
meas tran base_low find kick at=$&edge_low
meas tran base_high find kick at=$&edge_high
meas tran dmax_low max kick from=$&edge_low to=$&decided_low
meas tran dmin_low min kick from=$&edge_low to=$&decided_low
meas tran dmax_high max kick from=$&edge_high to=$&decided_high
meas tran dmin_high min kick from=$&edge_high to=$&decided_high
meas tran cmax_low max kick from=$&edge_low to=$&cycle_low
meas tran cmin_low min kick from=$&edge_low to=$&cycle_low
meas tran cmax_high max kick from=$&edge_high to=$&cycle_high
meas tran cmin_high min kick from=$&edge_high to=$&cycle_high
let kick_mv = 1000 * max(max(abs(dmax_low - base_low), abs(dmin_low - base_low)), max(abs(dmax_high - base_high), abs(dmin_high - base_high)))
let kick_cycle_mv = 1000 * max(max(abs(cmax_low - base_low), abs(cmin_low - base_low)), max(abs(cmax_high - base_high), abs(cmin_high - base_high)))

echo "threshold_mv = $&threshold_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "kick_mv = $&kick_mv"
echo "kick_cycle_mv = $&kick_cycle_mv"
.endc
.end
