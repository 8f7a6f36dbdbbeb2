PAVDO output across the load range, with full-range steps between 0.1 and 2 mA
.include benches/fixture.sp

Vrail rail 0 {vdd}

* levels of 0.1, 2, 0.1 and 1 mA, each averaged over its last 0.8 us
* The full-range steps have 1 ns edges and come 2 ns after a rising clock edge, the phase at which
* the loop model's undershoot is worst (a window decision just missed). The step to 1 mA keeps its
* 100 ns edge.
Vload_level level 0 pwl(0 0.1 3.202u 0.1 3.203u 2 5.202u 2 5.203u 0.1 7.2u 0.1 7.3u 1)
Bload vout 0 I={1m * v(level) * tanh(max(v(vout), 0) / 0.02)}

.tran 1n 9.2u 0 2n
.save v(vout) v(en)

.control
run
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let en = v(en)
wrdata wave.dat vout en
.endc
.end
