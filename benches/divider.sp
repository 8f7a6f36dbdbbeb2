divider ratio, current and step response
.options method=gear reltol=1e-4
.csparam vdd_cs = {vdd}

* VOUT at 1.00 V, then a 10 mV step with 1 ns edges
Vout vout 0 pwl(0 1 100n 1 101n 1.01)
Xdiv vout fb tap_low tap_high 0 divider

* comparator input as the load, held in reset
Vdda vdda 0 {vdd}
Xcmp 0 vref fb outp outn vdda 0 comparator
Vref vref 0 0.6

.save v(vout) v(fb) i(Vout)
.tran 0.1n 120n

.control
run
meas tran vout_dc find v(vout) at=90n
meas tran fb_dc find v(fb) at=90n
meas tran iout avg i(Vout) from=50n to=90n
meas tran fb_3ns find v(fb) at=104n
meas tran fb_10ns find v(fb) at=111n
meas tran vout_end find v(vout) at=111n
let ratio = fb_dc / vout_dc
let ratio_error_pct = (ratio / 0.6 - 1) * 100
let current_ua = -iout * 1e6
let step_error_3ns_pct = ((fb_3ns - fb_dc) / (ratio * (vout_end - vout_dc)) - 1) * 100
let step_error_10ns_pct = ((fb_10ns - fb_dc) / (ratio * (vout_end - vout_dc)) - 1) * 100
let step_error_3ns_mv = (fb_3ns - fb_dc - ratio * (vout_end - vout_dc)) * 1000
echo "ratio = $&ratio"
echo "ratio_error_pct = $&ratio_error_pct"
echo "current_ua = $&current_ua"
echo "step_error_3ns_pct = $&step_error_3ns_pct"
echo "step_error_10ns_pct = $&step_error_10ns_pct"
echo "step_error_3ns_mv = $&step_error_3ns_mv"
.endc
.end
