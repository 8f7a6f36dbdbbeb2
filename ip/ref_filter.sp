* Reference filter, 10 pF to match the divider at fb
.subckt ref_filter vref vss

* five 2 pF units, the same as the divider's
XC1 vref vss cap_cmim w=36.5u l=36.5u
XC2 vref vss cap_cmim w=36.5u l=36.5u
XC3 vref vss cap_cmim w=36.5u l=36.5u
XC4 vref vss cap_cmim w=36.5u l=36.5u
XC5 vref vss cap_cmim w=36.5u l=36.5u
.ends ref_filter
