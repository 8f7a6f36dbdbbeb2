* Output decoupling bank, 200 pF
.subckt decap vout vss

* 25 units of 8.0 pF in a 5 x 5 array
* 72.97 um square is the largest unit under both the kit's 8 pF cell limit and the
* 5625 um2 MIM area rule, so the fewest units and the least edge are used.
* The bottom plate (minus) carries the substrate parasitic, so it goes to vss.
XC1 vout vss cap_cmim w=72.97u l=72.97u
XC2 vout vss cap_cmim w=72.97u l=72.97u
XC3 vout vss cap_cmim w=72.97u l=72.97u
XC4 vout vss cap_cmim w=72.97u l=72.97u
XC5 vout vss cap_cmim w=72.97u l=72.97u
XC6 vout vss cap_cmim w=72.97u l=72.97u
XC7 vout vss cap_cmim w=72.97u l=72.97u
XC8 vout vss cap_cmim w=72.97u l=72.97u
XC9 vout vss cap_cmim w=72.97u l=72.97u
XC10 vout vss cap_cmim w=72.97u l=72.97u
XC11 vout vss cap_cmim w=72.97u l=72.97u
XC12 vout vss cap_cmim w=72.97u l=72.97u
XC13 vout vss cap_cmim w=72.97u l=72.97u
XC14 vout vss cap_cmim w=72.97u l=72.97u
XC15 vout vss cap_cmim w=72.97u l=72.97u
XC16 vout vss cap_cmim w=72.97u l=72.97u
XC17 vout vss cap_cmim w=72.97u l=72.97u
XC18 vout vss cap_cmim w=72.97u l=72.97u
XC19 vout vss cap_cmim w=72.97u l=72.97u
XC20 vout vss cap_cmim w=72.97u l=72.97u
XC21 vout vss cap_cmim w=72.97u l=72.97u
XC22 vout vss cap_cmim w=72.97u l=72.97u
XC23 vout vss cap_cmim w=72.97u l=72.97u
XC24 vout vss cap_cmim w=72.97u l=72.97u
XC25 vout vss cap_cmim w=72.97u l=72.97u
.ends decap
