PAVDO output across the load range, 0.1, 1 and 2 mA in turn
.include benches/fixture.sp

Vrail rail 0 {vdd}

* load steps at 4 us and 6.5 us; each level is averaged over its last microsecond
Vload_level level 0 pwl(0 0.1 4u 0.1 4.1u 1 6.5u 1 6.6u 2)
Bload vout 0 I={1m * v(level) * tanh(max(v(vout), 0) / 0.02)}

.tran 1n 9u 0 2n
.save v(vout)

.control
run
set wr_singlescale
set wr_vecnames
let vout = v(vout)
wrdata wave.dat vout
.endc
.end
