PAVDO output across the load range, 0.1, 1 and 2 mA in turn
.include benches/fixture.sp

Vrail rail 0 {vdd}

* load steps at 3.2 us and 5.8 us; each level is averaged over its last 0.8 us
Vload_level level 0 pwl(0 0.1 3.2u 0.1 3.3u 1 5.8u 1 5.9u 2)
Bload vout 0 I={1m * v(level) * tanh(max(v(vout), 0) / 0.02)}

.tran 1n 8.2u 0 2n
.save v(vout)

.control
run
set wr_singlescale
set wr_vecnames
let vout = v(vout)
wrdata wave.dat vout
.endc
.end
