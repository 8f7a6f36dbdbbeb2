PAVDO steady state at 0.45 mA, the R7 case of the design review
.include benches/fixture.sp

Vrail rail 0 {vdd}

* load, a current sink that fades below 0.1 V so that the start from EN low stays physical
Bload vout 0 I={0.45m * tanh(max(v(vout), 0) / 0.02)}

.tran 1n 6.3u 0 2n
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
