decoupling bank capacitance from a constant-current ramp
.options method=gear reltol=1e-4

* 200 uA into the bank from 10 ns ramps vout at about 1 V/us
Iramp 0 vout pwl(0 0 10n 0 10.2n 200u)
Rbleed vout 0 10G

Xdecap vout 0 decap

.save v(vout)
.tran 1n 1.2u

.control
run
meas tran t1 when v(vout)=0.2 rise=1
meas tran t2 when v(vout)=1.0 rise=1
let decap_pf = 200e-6 * (t2 - t1) / 0.8 * 1e12
echo "decap_pf = $&decap_pf"
.endc
.end
