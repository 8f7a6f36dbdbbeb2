* Window reference, the window comparators' own copy of VREF behind a resistor
.subckt window_reference vref window_ref vss

* series resistor, two of the divider's 5 kohm segments
* 10 kohm on 8 pF is 80 ns, so the node is within 1 % of VREF 0.4 us after a late reference
* arrives, before the loop can first settle and arm the high window. While it lags, the low
* window's trip is only lower. The windows' kick reaches VREF through it at about a tenth of its
* size.
XR1 middle vref vss rppd w=1u l=19.25u b=0
XR2 window_ref middle vss rppd w=1u l=19.25u b=0

* 8 pF, four of the reference filter's 2 pF units
* Both window comparators kick this node and each its own 4 pF tap, so the kick stays common mode.
XC1 window_ref vss cap_cmim w=36.5u l=36.5u
XC2 window_ref vss cap_cmim w=36.5u l=36.5u
XC3 window_ref vss cap_cmim w=36.5u l=36.5u
XC4 window_ref vss cap_cmim w=36.5u l=36.5u
.ends window_reference
