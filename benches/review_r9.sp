PAVDO rail rejection at 0.1 mA, the R9 case of the design review
.include benches/fixture.sp

.param fin=1e6
Vrail rail 0 sin({vdd} 30m {fin})

Bload vout 0 I={0.1m * tanh(max(v(vout), 0) / 0.02)}

.tran 1n 8u 0 2n
.save v(vout) v(vin_pin) v(fine) v(en)

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
let vout = v(vout)
let vin = v(vin_pin)
let fine = v(fine)
let en = v(en)
wrdata wave.dat vout vin fine en
.endc
.end
