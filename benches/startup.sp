PAVDO start-up from EN into a 2 mA resistive load
.include benches/fixture.sp

Vrail rail 0 {vdd}

Rload vout 0 500

.tran 1n 3.5u 0 2n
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
