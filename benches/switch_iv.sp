unit switch and dither cell, current, leakage, switching and gate charge
.options method=gear reltol=1e-4
.csparam vdd_cs = {vdd}

* supplies, each device on its own sources
* VIN is stepped 10 mV up and down at 180 ns and 210 ns for the supply conductance.
Vin_u vin_u 0 pwl(0 {vdd} 180n {vdd} 180.2n {vdd+0.01} 210n {vdd+0.01} 210.2n {vdd-0.01} 240n {vdd-0.01} 240.2n {vdd})
Vin_c vin_c 0 {vdd}
Vddd_u vddd_u 0 {vdd}
Vddd_c vddd_c 0 {vdd}

* VOUT steps 1.00, 0.90, 0.95, 1.05, 1.00 V
Vout_u vout_u 0 pwl(0 1.0 60n 1.0 60.2n 0.90 90n 0.90 90.2n 0.95 120n 0.95 120.2n 1.05 150n 1.05 150.2n 1.0)
Vout_c vout_c 0 pwl(0 1.0 60n 1.0 60.2n 0.90 90n 0.90 90.2n 0.95 120n 0.95 120.2n 1.05 150n 1.05 150.2n 1.0)

* on from 20 ns to 260 ns, 200 ps edges through 1 kohm
Von on_src 0 pulse(0 {vdd} 20n 200p 200p {240n-200p} 1u)
Ron_u on_src on_u 1k
Ron_c on_src on_c 1k

Xunit on_u vin_u vout_u vddd_u 0 unit_switch
Xcell on_c vin_c vout_c vddd_c 0 dither_cell

.save v(on_u) v(xunit.gate) i(Vout_u) i(Vout_c) i(Vddd_u)
.tran 10p 280n

.control
run
let half = vdd_cs / 2
let low = 0.1 * vdd_cs
let high = 0.9 * vdd_cs

* off leakage into vout
meas tran leak avg i(Vout_u) from=10n to=20n

* on current against VOUT
meas tran iu100 avg i(Vout_u) from=50n to=60n
meas tran ic100 avg i(Vout_c) from=50n to=60n
meas tran iu090 avg i(Vout_u) from=80n to=90n
meas tran ic090 avg i(Vout_c) from=80n to=90n
meas tran iu095 avg i(Vout_u) from=110n to=120n
meas tran iu105 avg i(Vout_u) from=140n to=150n
meas tran ic105 avg i(Vout_c) from=140n to=150n

* supply conductance at VOUT 1.0 V
meas tran iup avg i(Vout_u) from=200n to=210n
meas tran iun avg i(Vout_u) from=230n to=240n

* gate edges, on at half swing to the gate at 10 % (on) or 90 % (off)
meas tran ton trig v(on_u) val=$&half rise=1 targ v(xunit.gate) val=$&low fall=1
meas tran toff trig v(on_u) val=$&half fall=1 targ v(xunit.gate) val=$&high rise=1

* charge from vddd as the gate is pulled up
meas tran qoff integ i(Vddd_u) from=259n to=275n

let unit_ua = iu100 * 1e6
let cell_ua = ic100 * 1e6
let unit_to_cell_ratio = iu100 / ic100
let unit_to_cell_ratio_0p90 = iu090 / ic090
let unit_to_cell_ratio_1p05 = iu105 / ic105
let unit_off_leak_na = leak * 1e9
let unit_ua_0p90 = iu090 * 1e6
let unit_ua_0p95 = iu095 * 1e6
let unit_ua_1p00 = iu100 * 1e6
let unit_ua_1p05 = iu105 * 1e6
let unit_gvin_ua_per_mv = (iup - iun) / 0.02 * 1e3
let turn_on_ns = ton * 1e9
let turn_off_ns = toff * 1e9
let gate_charge_fc = -qoff * 1e15

echo "unit_ua = $&unit_ua"
echo "cell_ua = $&cell_ua"
echo "unit_to_cell_ratio = $&unit_to_cell_ratio"
echo "unit_to_cell_ratio_0p90 = $&unit_to_cell_ratio_0p90"
echo "unit_to_cell_ratio_1p05 = $&unit_to_cell_ratio_1p05"
echo "unit_off_leak_na = $&unit_off_leak_na"
echo "unit_ua_0p90 = $&unit_ua_0p90"
echo "unit_ua_0p95 = $&unit_ua_0p95"
echo "unit_ua_1p00 = $&unit_ua_1p00"
echo "unit_ua_1p05 = $&unit_ua_1p05"
echo "unit_gvin_ua_per_mv = $&unit_gvin_ua_per_mv"
echo "turn_on_ns = $&turn_on_ns"
echo "turn_off_ns = $&turn_off_ns"
echo "gate_charge_fc = $&gate_charge_fc"
.endc
.end
