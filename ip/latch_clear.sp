* Decision latch clear, holds q (up) at down while en is low
.subckt latch_clear en q vdda vss

* enable inverter
XM1 en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; drives one 0.6u gate, minimum load on en
XM2 en_b en vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 ; twice the NMOS for even edges

* pull-down on q
* It must overpower the latch's q pull-up, two 0.6u/0.13u PMOS in series, until qb rises and
* turns that path off. Against the whole pull-up (qb held low) this width holds q at 0.10 V or
* less, where the qb gate trips at 0.53 V or more (DC, at the four sign-off corners, ss cold at
* 1.3 V, ff hot at 1.1 V, and sf and fs). Half the width would leave q at up to 0.28 V.
XM3 q en_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* wire estimate
C1 en_b vss 1f
.ends latch_clear
