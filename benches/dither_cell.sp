dither cell alone, on-current, leakage and gate edges
.options method=gear reltol=1e-4
.csparam vdd_cs = {vdd}

* supplies and output, each on its own source
Vin vin 0 {vdd}
Vddd vddd 0 {vdd}
Vout vout 0 1.0

* on from 20 ns to 60 ns, 200 ps edges through 1 kohm
Von on_src 0 pulse(0 {vdd} 20n 200p 200p {40n-200p} 1u)
Ron on_src on 1k

Xcell on vin vout vddd 0 dither_cell

.save v(on) v(xcell.gate) i(Vout)
.tran 10p 80n

.control
run
let half = vdd_cs / 2
let low = 0.1 * vdd_cs
let high = 0.9 * vdd_cs

meas tran leak avg i(Vout) from=10n to=20n
meas tran ion avg i(Vout) from=50n to=60n
meas tran ton trig v(on) val=$&half rise=1 targ v(xcell.gate) val=$&low fall=1
meas tran toff trig v(on) val=$&half fall=1 targ v(xcell.gate) val=$&high rise=1

let cell_ua = ion * 1e6
let off_leak_na = leak * 1e9
let turn_on_ns = ton * 1e9
let turn_off_ns = toff * 1e9
echo "cell_ua = $&cell_ua"
echo "off_leak_na = $&off_leak_na"
echo "turn_on_ns = $&turn_on_ns"
echo "turn_off_ns = $&turn_off_ns"
.endc
.end
