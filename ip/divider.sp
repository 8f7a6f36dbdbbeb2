* Compensated feedback divider, fb = 0.6 vout, with the window comparators' taps
.subckt divider vout fb tap_low tap_high vss

* 40 equal segments of about 5 kohm, so that the ratio and both taps come from one matched unit
* From vss: tap_high at 22 segments (0.55), fb at 24 (0.6) and tap_low at 30 (0.75). Each tap
* sits inside a compensated section and follows VOUT as fb does.
XR1 n1 vss vss rppd w=1u l=19.25u b=0
XR2 n2 n1 vss rppd w=1u l=19.25u b=0
XR3 n3 n2 vss rppd w=1u l=19.25u b=0
XR4 n4 n3 vss rppd w=1u l=19.25u b=0
XR5 n5 n4 vss rppd w=1u l=19.25u b=0
XR6 n6 n5 vss rppd w=1u l=19.25u b=0
XR7 n7 n6 vss rppd w=1u l=19.25u b=0
XR8 n8 n7 vss rppd w=1u l=19.25u b=0
XR9 n9 n8 vss rppd w=1u l=19.25u b=0
XR10 n10 n9 vss rppd w=1u l=19.25u b=0
XR11 n11 n10 vss rppd w=1u l=19.25u b=0
XR12 n12 n11 vss rppd w=1u l=19.25u b=0
XR13 n13 n12 vss rppd w=1u l=19.25u b=0
XR14 n14 n13 vss rppd w=1u l=19.25u b=0
XR15 n15 n14 vss rppd w=1u l=19.25u b=0
XR16 n16 n15 vss rppd w=1u l=19.25u b=0
XR17 n17 n16 vss rppd w=1u l=19.25u b=0
XR18 n18 n17 vss rppd w=1u l=19.25u b=0
XR19 n19 n18 vss rppd w=1u l=19.25u b=0
XR20 n20 n19 vss rppd w=1u l=19.25u b=0
XR21 n21 n20 vss rppd w=1u l=19.25u b=0
XR22 tap_high n21 vss rppd w=1u l=19.25u b=0
XR23 n23 tap_high vss rppd w=1u l=19.25u b=0
XR24 fb n23 vss rppd w=1u l=19.25u b=0
XR25 n25 fb vss rppd w=1u l=19.25u b=0
XR26 n26 n25 vss rppd w=1u l=19.25u b=0
XR27 n27 n26 vss rppd w=1u l=19.25u b=0
XR28 n28 n27 vss rppd w=1u l=19.25u b=0
XR29 n29 n28 vss rppd w=1u l=19.25u b=0
XR30 tap_low n29 vss rppd w=1u l=19.25u b=0
XR31 n31 tap_low vss rppd w=1u l=19.25u b=0
XR32 n32 n31 vss rppd w=1u l=19.25u b=0
XR33 n33 n32 vss rppd w=1u l=19.25u b=0
XR34 n34 n33 vss rppd w=1u l=19.25u b=0
XR35 n35 n34 vss rppd w=1u l=19.25u b=0
XR36 n36 n35 vss rppd w=1u l=19.25u b=0
XR37 n37 n36 vss rppd w=1u l=19.25u b=0
XR38 n38 n37 vss rppd w=1u l=19.25u b=0
XR39 n39 n38 vss rppd w=1u l=19.25u b=0
XR40 vout n39 vss rppd w=1u l=19.25u b=0

* top capacitor, three 2 pF units
XC1 vout fb cap_cmim w=36.5u l=36.5u
XC2 vout fb cap_cmim w=36.5u l=36.5u
XC3 vout fb cap_cmim w=36.5u l=36.5u

* bottom capacitor, two units
* One bottom unit is trimmed by the comparator's input capacitance (about 0.1 pF) to keep the ratio at 0.6.
XC4 fb vss cap_cmim w=36.5u l=36.5u
XC5 fb vss cap_cmim w=35.9u l=35.9u

* tap capacitors, 4 pF each in the tap's ratio
* Each window comparator kicks its tap by about 60 mV when it fires, which on the bare 17 kohm
* tap decided every cycle as low. These hold the taps, and their ratio keeps them compensated.
XC6 vout tap_low cap_cmim w=44.7u l=44.7u ; 3 pF
XC7 tap_low vss cap_cmim w=25.8u l=25.8u ; 1 pF
XC8 vout tap_high cap_cmim w=38.3u l=38.3u ; 2.2 pF
XC9 tap_high vss cap_cmim w=34.6u l=34.6u ; 1.8 pF
.ends divider
