PAVDO steady state at 1 mA
.include benches/fixture.sp

Vrail rail 0 {vdd}

* load, a current sink that fades below 0.1 V so that the start from EN low stays physical
Bload vout 0 I={1m * tanh(max(v(vout), 0) / 0.02)}

* measure.py reads 1.6 to 3.6 us after EN. The ripple in 0.2 us slices has reached its steady size
* by 1.4 us after EN at the four corners (from the records of this deck's previous 4.3 us runs), and
* VOUT has stayed within 15 mV of its mean since 0.8 us after EN, which measure.py prints as
* settled_margin_us.
.tran 1n 3.9u 0 2n
.save v(vout) v(en) v(fine)

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
let vout = v(vout)
let en = v(en)
let fine = v(fine)
wrdata wave.dat vout en fine
.endc
.end
