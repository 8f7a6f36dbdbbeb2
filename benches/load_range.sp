PAVDO output across the load range, with full-range steps between 0.1 and 2 mA
.include benches/fixture.sp

Vrail rail 0 {vdd}

* levels of 0.1, 2, 0.1 and 1 mA, each averaged over its last 0.3 us (15 clock cycles). The levels
* last as long as the slowest settling seen at the four corners and ten samples (1.36 us from EN at
* tt, 0.37 us after the step to 2 mA, 1.27 us after the release at ff_cold, 0.59 us after the
* end of the step to 1 mA, tt sample 5) and about 0.2 us more; measure.py prints that margin as
* settled_margin_us.
* The full-range steps have 1 ns edges and come 2 ns after a rising clock edge, the phase at which
* the loop model's undershoot is worst (a window decision just missed). The step to 1 mA keeps its
* 100 ns edge.
Vload_level level 0 pwl(0 0.1 2.142u 0.1 2.143u 2 3.082u 2 3.083u 0.1 4.92u 0.1 5.02u 1)
Bload vout 0 I={1m * v(level) * tanh(max(v(vout), 0) / 0.02)}

.tran 1n 6.1u 0 2n
.save v(vout) v(en)

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
let vout = v(vout)
let en = v(en)
wrdata wave.dat vout en
.endc
.end
