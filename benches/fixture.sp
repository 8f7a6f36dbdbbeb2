* PAVDO bench fixture, included by the regulator decks
* Each deck adds the rail source (rail to 0), the load and the analysis.
.include ip/switch_array.sp
.include ip/dither_array.sp
.include ip/coarse_array.sp
.include ip/pavdo.sp

* rail through 1 ohm, then separate current probes for the three supplies
Rrail rail vin_pin 1
Vprobe_vin vin_pin vin 0
Vprobe_vdda vin_pin vdda 0
Vprobe_vddd vin_pin vddd 0

* bench clock, reference and enable through 1 kohm with 200 ps edges. The clock's duty, its high
* time at half supply over the period, is 50 % unless a deck or row sets clock_duty (datasheet:
* 45 to 55 %).
.param clock_duty = 0.5
Vclock clock_source 0 pulse(0 {vdd} 0 200p 200p {clock_duty*20n - 200p} 20n)
Rclock clock_source clk 1k
Vreference reference_source 0 0.6
Rreference reference_source vref 1k
Venable enable_source 0 pwl(0 0 200n 0 200.2n {vdd})
Renable enable_source en 1k

Xdut vin vdda vddd 0 vout vref clk en fine pavdo

* trtol stays at 1, where XSPICE puts it. At 7 about one run in seven, and at 3 one in 45,
* stopped with "timestep too small" while a near-metastable comparator decision regenerated.
* Trapezoidal integration takes about a quarter fewer time points than gear for the same figures
* (steady at tt, 1.5 us: 14.1 k against 18.9 k points, 161 against 203 s of CPU). At a
* near-metastable decision it can take steps of about 1e-18 s, which the decks' records resolve
* with numdgt at 15.
.options method=trap reltol=1e-4
