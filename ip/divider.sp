* Compensated feedback divider, fb = 0.6 vout
.subckt divider vout fb vss

* five equal segments of about 40 kohm, two above fb and three below
XR1 vout n1 vss rppd w=1u l=154u b=0
XR2 n1 fb vss rppd w=1u l=154u b=0
XR3 fb n2 vss rppd w=1u l=154u b=0
XR4 n2 n3 vss rppd w=1u l=154u b=0
XR5 n3 vss vss rppd w=1u l=154u b=0

* top capacitor, three 2 pF units
XC1 vout fb cap_cmim w=36.5u l=36.5u
XC2 vout fb cap_cmim w=36.5u l=36.5u
XC3 vout fb cap_cmim w=36.5u l=36.5u

* bottom capacitor, two units
* One bottom unit is trimmed by the comparator's input capacitance (about 0.1 pF) to keep the ratio at 0.6.
XC4 fb vss cap_cmim w=36.5u l=36.5u
XC5 fb vss cap_cmim w=35.9u l=35.9u
.ends divider
