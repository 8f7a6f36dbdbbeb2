PAVDO load step from 0.5 to 0.75 mA with 1 ns edges
.include benches/fixture.sp

Vrail rail 0 {vdd}

* The step comes 2.0 us after EN, about 0.9 us after start-up into 0.5 mA has settled at ff_cold,
* its slowest corner; measure.py reads the level over the 0.6 us before it and prints how long VOUT
* had been settled then as settled_margin_us. The 1.5 us after it hold the recovery.
Vload_level level 0 pwl(0 0.5 2.2u 0.5 2.201u 0.75)
Bload vout 0 I={1m * v(level) * tanh(max(v(vout), 0) / 0.02)}

.tran 1n 3.7u 0 2n
.save v(vout)

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
let vout = v(vout)
wrdata wave.dat vout
.endc
.end
