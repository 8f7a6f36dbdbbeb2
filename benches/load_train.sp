PAVDO load train at the loop model's worst sequence: 0.1 to 2 mA, released and stepped again 200 ns apart
.include benches/fixture.sp

Vrail rail 0 {vdd}

* The loop settles at 0.1 mA, and measure.py prints the margin before the level window (1.79 to
* 2.09 us) as settled_margin_us. The load then steps to 2 mA, back to 0.1 mA and to 2 mA again,
* each change 200 ns after the one before with a 1 ns edge and 2 ns before a rising clock edge,
* which is the loop model's deepest train of the burst sweep (ff_cold). The second step comes
* while the first one's events are still being worked off, so its low window must find itself
* armed again. The last 0.3 us give the settled 2 mA level.
Vload_level level 0 pwl(0 0.1 2.098u 0.1 2.099u 2 2.298u 2 2.299u 0.1 2.498u 0.1 2.499u 2)
Bload vout 0 I={1m * v(level) * tanh(max(v(vout), 0) / 0.02)}

.tran 1n 3.4u 0 2n
* The controller's outputs give the array's drive, from which measure.py reads when a window
* answers and whether the direct path hands over to the state without a gap.
.save v(vout) v(en) v(xdut.coarse0) v(xdut.coarse1) v(xdut.coarse2)
+ v(xdut.main0) v(xdut.main1) v(xdut.main2) v(xdut.main3) v(xdut.main4) v(xdut.main5) v(xdut.main6)
+ v(xdut.main7) v(xdut.main8) v(xdut.main9) v(xdut.main10) v(xdut.main11) v(xdut.main12)
+ v(xdut.main13) v(xdut.main14) v(xdut.main15) v(xdut.main16) v(xdut.main17) v(xdut.main18)
+ v(xdut.main19) v(xdut.main20) v(xdut.main21) v(xdut.main22) v(xdut.main23) v(xdut.main24)
+ v(xdut.main25) v(xdut.main26) v(xdut.main27) v(xdut.main28) v(xdut.main29) v(xdut.main30)
+ v(xdut.main31)

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
let vout = v(vout)
let en = v(en)
let coarse = 2 * v(xdut.coarse0) + 4 * v(xdut.coarse1) + 8 * v(xdut.coarse2)
let main = v(xdut.main0) + v(xdut.main1) + v(xdut.main2) + v(xdut.main3) + v(xdut.main4)
+ + v(xdut.main5) + v(xdut.main6) + v(xdut.main7) + v(xdut.main8) + v(xdut.main9) + v(xdut.main10)
+ + v(xdut.main11) + v(xdut.main12) + v(xdut.main13) + v(xdut.main14) + v(xdut.main15)
+ + v(xdut.main16) + v(xdut.main17) + v(xdut.main18) + v(xdut.main19) + v(xdut.main20)
+ + v(xdut.main21) + v(xdut.main22) + v(xdut.main23) + v(xdut.main24) + v(xdut.main25)
+ + v(xdut.main26) + v(xdut.main27) + v(xdut.main28) + v(xdut.main29) + v(xdut.main30)
+ + v(xdut.main31)
wrdata wave.dat vout en coarse main
.endc
.end
