PAVDO start at 0.1 mA with the reference arriving 1 us after EN
.include benches/fixture.sp

Vrail rail 0 {vdd}

* load, a current sink that fades below 0.1 V so that the start from EN low stays physical
Bload vout 0 I={0.1m * tanh(max(v(vout), 0) / 0.02)}

* The decision latch starts out holding up, the state that a stale decision leaves, so that the
* run does not hang on how the operating point resolves the latch.
.ic v(xdut.up)={vdd} v(xdut.up_b)=0

.tran 1n 3.5u 0 2n
.save v(vout) v(en) v(vref)

.control
* The fixture's reference source is held at 0 V until 1.2 us and then steps to 0.6 V with a
* 200 ps edge, still through the fixture's 1 kohm. Only this deck changes it.
alter @vreference[pwl] = [ 0 0 1.2u 0 1.2002u 0.6 ]
run
set wr_singlescale
set wr_vecnames
set numdgt=15
let vout = v(vout)
let en = v(en)
let vref = v(vref)
wrdata wave.dat vout en vref
.endc
.end
