PAVDO start-up from EN into a 2 mA resistive load
.include benches/fixture.sp

Vrail rail 0 {vdd}

Rload vout 0 500

* 2.3 us from EN: start-up settles within 15 mV in 0.4 to 0.5 us at the four corners, and the last
* microsecond gives the settled error. A start-up still outside the band at the end has no settling
* time and fails its row, which allows 3 us.
.tran 1n 2.5u 0 2n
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
