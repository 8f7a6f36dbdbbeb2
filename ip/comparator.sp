* StrongARM comparator with NMOS inputs, evaluates while clk is high
.subckt comparator clk inp inn outp outn vdda vss

* input pair
* 8 um2 each gives about 2 mV sigma. The length is held to 2 um because the channel charge
* that a longer pair draws from dp and dn at each evaluation lifted them above the supply.
* The layout draws each as two 2 um fingers, AB over BA, with dummies on vss at the row ends.
XM1 dp inp tail vss sg13_lv_nmos w=4u l=2u ng=1
XM2 dn inn tail vss sg13_lv_nmos w=4u l=2u ng=1

* tail switch
* Kept weak on purpose. The slower tail holds the pair near threshold while it integrates,
* which raises its gain over the latch and halves the latch's share of the offset.
XM3 tail clk vss vss sg13_lv_nmos w=0.3u l=1u ng=1

* regenerative latch
XM4 xa xb dp vss sg13_lv_nmos w=1u l=0.4u ng=1
XM5 xb xa dn vss sg13_lv_nmos w=1u l=0.4u ng=1
XM6 xa xb vdda vdda sg13_lv_pmos w=0.6u l=0.4u ng=1
XM7 xb xa vdda vdda sg13_lv_pmos w=0.6u l=0.4u ng=1

* reset
* Only xa and xb are precharged. dp and dn follow to about vdda - Vth through XM4 and XM5,
* and clocked switches there would add offset through their turn-off.
XM8 xa clk vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
XM9 xb clk vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1

* output inverters
XM10 outp xa vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XM11 outp xa vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XM12 outn xb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XM13 outn xb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends comparator
