PAVDO load step from 0.5 to 0.75 mA with 1 ns edges
.include benches/fixture.sp

Vrail rail 0 {vdd}

Vload_level level 0 pwl(0 0.5 2.5u 0.5 2.501u 0.75)
Bload vout 0 I={1m * v(level) * tanh(max(v(vout), 0) / 0.02)}

.tran 1n 4u 0 2n
.save v(vout)

.control
run
set wr_singlescale
set wr_vecnames
let vout = v(vout)
wrdata wave.dat vout
.endc
.end
