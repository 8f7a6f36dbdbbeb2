PAVDO analog quiescent current at 0.1 mA
.include benches/fixture.sp

Vrail rail 0 {vdd}

Vprobe_load vout load 0
Bload load 0 I={0.1m * tanh(max(v(vout), 0) / 0.02)}

* measure.py reads 1.6 to 2.6 us after EN. Start-up into 0.1 mA has settled by 1.36 us after EN at
* tt, and the margin is printed as settled_margin_us.
.tran 1n 2.9u 0 2n
.save v(vout) v(en) i(vprobe_vin) i(vprobe_vdda) i(vprobe_load)

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
let vout = v(vout)
let en = v(en)
let ivin = i(vprobe_vin)
let ivdda = i(vprobe_vdda)
let iload = i(vprobe_load)
wrdata wave.dat vout en ivin ivdda iload
.endc
.end
