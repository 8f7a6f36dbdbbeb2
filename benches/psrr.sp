PAVDO rail rejection, 30 mV sine at fin on the rail, 1 mA
.include benches/fixture.sp

.param fin=1e6
Vrail rail 0 sin({vdd} 30m {fin})

Bload vout 0 I={1m * tanh(max(v(vout), 0) / 0.02)}

* Time to settle, then four periods at 1 MHz, or 1 us (ten periods) at 10 MHz, which measure.py
* reads from the end of the record. At 1 mA the loop reaches fine mode 0.4 to 0.6 us after EN at the
* four corners (measure.py prints the margin as fine_margin_us), and with a quiet rail its ripple
* at tt falls to its steady 2 to 3 mV by 1.6 us. At 10 MHz the record starts at 1.8 us. At 1 MHz the
* tone of single periods still drifts over the first two microseconds at ff_cold, so it waits 2.5 us.
.param settle = {fin < 3e6 ? 2.5u : 1.8u}
.param stop = {settle + max(4/fin, 1u)}
.tran 1n {stop} 0 2n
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
