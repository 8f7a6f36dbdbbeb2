PAVDO rail rejection, 30 mV sine at fin on the rail, 1 mA
.include benches/fixture.sp

.param fin=1e6
Vrail rail 0 sin({vdd} 30m {fin})

Bload vout 0 I={1m * tanh(max(v(vout), 0) / 0.02)}

* 2.5 us to settle, then four periods at 1 MHz, or 1 us (ten periods) at 10 MHz, for measure.py
.param stop = {2.5u + max(4/fin, 1u)}
.tran 1n {stop} 0 2n
.save v(vout) v(vin_pin) v(fine) v(en)

.control
run
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let vin = v(vin_pin)
let fine = v(fine)
let en = v(en)
wrdata wave.dat vout vin fine en
.endc
.end
