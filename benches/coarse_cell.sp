coarse cells of 2, 4 and 8 units against the unit switch: current, leakage and switching
.options method=gear reltol=1e-4
.csparam vdd_cs = {vdd}

* supplies, each device on its own sources, and VOUT at 1.00 V, then 0.85 V from 90 ns
Vin_u vin_u 0 {vdd}
Vin_2 vin_2 0 {vdd}
Vin_4 vin_4 0 {vdd}
Vin_8 vin_8 0 {vdd}
Vddd vddd 0 {vdd}
Vout_u vout_u 0 pwl(0 1.0 90n 1.0 90.2n 0.85)
Vout_2 vout_2 0 pwl(0 1.0 90n 1.0 90.2n 0.85)
Vout_4 vout_4 0 pwl(0 1.0 90n 1.0 90.2n 0.85)
Vout_8 vout_8 0 pwl(0 1.0 90n 1.0 90.2n 0.85)

* on from 20 ns to 140 ns, 200 ps edges through 1 kohm
Von on_src 0 pulse(0 {vdd} 20n 200p 200p {120n-200p} 1u)
Ron_u on_src on_u 1k
Ron_2 on_src on_2 1k
Ron_4 on_src on_4 1k
Ron_8 on_src on_8 1k

Xunit on_u vin_u vout_u vddd 0 unit_switch
Xcell2 on_2 vin_2 vout_2 vddd 0 coarse_cell units=2
Xcell4 on_4 vin_4 vout_4 vddd 0 coarse_cell units=4
Xcell8 on_8 vin_8 vout_8 vddd 0 coarse_cell units=8

.save v(on_8) v(xcell8.gate) i(Vout_u) i(Vout_2) i(Vout_4) i(Vout_8)
.tran 10p 160n

.control
run
let low = 0.1 * vdd_cs
let high = 0.9 * vdd_cs
let half = vdd_cs / 2

* off leakage of the whole array into vout
meas tran leak2 avg i(Vout_2) from=10n to=20n
meas tran leak4 avg i(Vout_4) from=10n to=20n
meas tran leak8 avg i(Vout_8) from=10n to=20n

* on current at VOUT 1.00 V, and the whole array's from the 8-unit cell at 0.85 V
meas tran iu avg i(Vout_u) from=80n to=90n
meas tran i2 avg i(Vout_2) from=80n to=90n
meas tran i4 avg i(Vout_4) from=80n to=90n
meas tran i8 avg i(Vout_8) from=80n to=90n
meas tran i8_low avg i(Vout_8) from=120n to=135n

* gate edges of the largest cell, on at half swing to the gate at 10 % (on) or 90 % (off)
meas tran ton trig v(on_8) val=$&half rise=1 targ v(xcell8.gate) val=$&low fall=1
meas tran toff trig v(on_8) val=$&half fall=1 targ v(xcell8.gate) val=$&high rise=1

let ratio_2 = i2 / iu
let ratio_4 = i4 / iu
let ratio_8 = i8 / iu
let error_2 = abs(ratio_2 / 2 - 1)
let error_4 = abs(ratio_4 / 4 - 1)
let error_8 = abs(ratio_8 / 8 - 1)
let ratio_error_pct = max(max(error_2, error_4), error_8) * 100
let array_ua = (i2 + i4 + i8) * 1e6
let array_ua_0p85 = i8_low * 14 / 8 * 1e6
let array_off_leak_na = (leak2 + leak4 + leak8) * 1e9
let turn_on_ns = ton * 1e9
let turn_off_ns = toff * 1e9

echo "ratio_2 = $&ratio_2"
echo "ratio_4 = $&ratio_4"
echo "ratio_8 = $&ratio_8"
echo "ratio_error_pct = $&ratio_error_pct"
echo "array_ua = $&array_ua"
echo "array_ua_0p85 = $&array_ua_0p85"
echo "array_off_leak_na = $&array_off_leak_na"
echo "turn_on_ns = $&turn_on_ns"
echo "turn_off_ns = $&turn_off_ns"
.endc
.end
