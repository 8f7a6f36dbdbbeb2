Decision latch clear by EN low, delay, hold after release and current
.options method=gear reltol=1e-4
.csparam vdd_cs = {vdd}

Vdda vdda 0 {vdd}

* set the latch with EN high, drop EN for 18 ns, raise it and set again, all through 1 kohm
* with 200 ps edges. r stays low, and s is low while EN is low, as the gated comparator
* clock holds both comparator outputs low.
Vs s_src 0 pwl(0 0 2n 0 2.2n {vdd} 6n {vdd} 6.2n 0 40n 0 40.2n {vdd} 44n {vdd} 44.2n 0)
Vr r_src 0 0
Ven en_src 0 pwl(0 {vdd} 12n {vdd} 12.2n 0 30n 0 30.2n {vdd})
Rs s_src s 1k
Rr r_src r 1k
Ren en_src en 1k

Xlat s r up up_b vdda 0 sr_latch
Xclear en up vdda 0 latch_clear

* wire to the controller and its capture flop input, as in the top level
Cup up 0 3f

.save v(en) v(up) v(up_b) i(Vdda)
.tran 5p 55n

.control
run
let half = vdd_cs / 2

* clear, EN falling to q falling, from a set latch
meas tran q_before find v(up) at=11n
meas tran en_fall when v(en)=$&half fall=1
meas tran q_fall when v(up)=$&half fall=1 td=$&en_fall

* static current once the latch has flipped, EN still low
meas tran idda avg i(Vdda) from=20n to=29n

* state at the end of the clear, just before the next set and after it
meas tran q_cleared find v(up) at=29n
meas tran q_held find v(up) at=39.5n
meas tran q_next find v(up) at=52n

let clear_ns = (q_fall - en_fall) * 1e9
let set_before = q_before gt 0.9 * vdd_cs
let held = set_before and (q_cleared lt 0.1 * vdd_cs) and (q_held lt 0.1 * vdd_cs) and (q_next gt 0.9 * vdd_cs)
let current_ua = -idda * 1e6
echo "clear_ns = $&clear_ns"
echo "held = $&held"
echo "current_ua = $&current_ua"
.endc
.end
