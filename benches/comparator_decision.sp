comparator decision time and current at 50 MHz
.options method=gear reltol=1e-4
.csparam vdd_cs = {vdd}

* supplies, comparator and latch on their own source
Vcmp vdda 0 {vdd}
Vclk vclk 0 {vdd}

* 50 MHz clock through 1 kohm with 200 ps edges
Vck ck_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
Rck ck_src clk_in 1k
Ven en 0 {vdd}
Xbuf clk_in en clk_cmp clk_ctrl vclk vclk 0 clock_buffer
Cctrl clk_ctrl 0 28f

* 1 mV differential about 0.6 V, sign flipped at every falling clock edge
Vp p_src 0 pulse({0.6-0.5m} {0.6+0.5m} 15n 200p 200p 19.8n 40n)
Vn n_src 0 pulse({0.6+0.5m} {0.6-0.5m} 15n 200p 200p 19.8n 40n)
Rp p_src inp 1k
Rn n_src inn 1k

Xcmp clk_cmp inp inn outp outn vdda 0 comparator
Xlat outp outn q qb vdda 0 sr_latch

* controller input load
Cq q 0 3f
Cqb qb 0 3f

.save v(clk_cmp) v(q) i(Vcmp)
.tran 10p 225n

.control
run
let half = vdd_cs / 2
meas tran tclk_up when v(clk_cmp)=$&half rise=4
meas tran tq_up when v(q)=$&half rise=1 td=$&tclk_up
meas tran tclk_down when v(clk_cmp)=$&half rise=5
meas tran tq_down when v(q)=$&half fall=1 td=$&tclk_down
let tup = tq_up - tclk_up
let tdown = tq_down - tclk_down
meas tran iavg avg i(Vcmp) from=65n to=225n
let decision_up_ns = tup * 1e9
let decision_down_ns = tdown * 1e9
let decision_ns = max(decision_up_ns, decision_down_ns)
let current_ua = -iavg * 1e6
echo "decision_up_ns = $&decision_up_ns"
echo "decision_down_ns = $&decision_down_ns"
echo "decision_ns = $&decision_ns"
echo "current_ua = $&current_ua"
.endc
.end
