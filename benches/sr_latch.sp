SR latch set and reset delays into the controller input load
.options method=gear reltol=1e-4
.csparam vdd_cs = {vdd}

Vdda vdda 0 {vdd}

* The operating point leaves the latch metastable (q and qb at half the supply), so a reset
* pulse comes first. Then set, hold, reset and hold, through 1 kohm with 200 ps edges.
Vr r_src 0 pwl(0 0 2n 0 2.2n {vdd} 6n {vdd} 6.2n 0 30n 0 30.2n {vdd} 34n {vdd} 34.2n 0)
Vs s_src 0 pwl(0 0 12n 0 12.2n {vdd} 16n {vdd} 16.2n 0)
Rr r_src r 1k
Rs s_src s 1k

Xlat s r q qb vdda 0 sr_latch

* controller input load
Cq q 0 3f
Cqb qb 0 3f

.save v(s) v(r) v(q) v(qb)
.tran 5p 48n

.control
run
let half = vdd_cs / 2
meas tran s_rise when v(s)=$&half rise=1
meas tran q_rise when v(q)=$&half rise=1 td=$&s_rise
meas tran r_rise when v(r)=$&half rise=2
meas tran qb_rise when v(qb)=$&half rise=1 td=$&r_rise

* state well after each input is released
meas tran q_set find v(q) at=26n
meas tran qb_set find v(qb) at=26n
meas tran q_reset find v(q) at=46n
meas tran qb_reset find v(qb) at=46n

let set_ns = (q_rise - s_rise) * 1e9
let reset_ns = (qb_rise - r_rise) * 1e9
let delay_ns = max(set_ns, reset_ns)
let holds = (q_set gt 0.9 * vdd_cs) and (qb_set lt 0.1 * vdd_cs) and (q_reset lt 0.1 * vdd_cs) and (qb_reset gt 0.9 * vdd_cs)
echo "set_ns = $&set_ns"
echo "reset_ns = $&reset_ns"
echo "delay_ns = $&delay_ns"
echo "holds = $&holds"
.endc
.end
