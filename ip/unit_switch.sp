* Pass switch unit, eight fingers, with its gate driver
.subckt unit_switch on vin vout vddd vss

* pass device
* We use l = 0.25 um rather than the minimum because it gives the same current at ss_hot
* with less spread to ff_cold and half the finger mismatch.
XMP vout gate vin vin sg13_lv_pmos w=4.16u l=0.25u ng=8 ; 8 x 0.52 um, about 82 uA at ss_hot and VOUT 1.0 V

* driver
XMN1 gate on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; gate at 10 % within 0.3 ns at ss
XMP1 gate on vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; gate at 90 % within 0.3 ns at ss

Cwire gate vss 2f ; wire estimate, gate strap over eight fingers
.ends unit_switch
