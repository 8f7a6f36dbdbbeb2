* Clock squarer with enable gate for the comparator clock, and the controller clock driver
.subckt clock_buffer clk_in en clk_cmp clk_ctrl vdda vddd vss

* input squarer
XM1 clkb clk_in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2 clkb clk_in vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1

* enable inverter
XM3 enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XM4 enb en vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1

* comparator clock, nor(clkb, enb)
* The series pull-up is twice the width so the rising edge keeps up with the falling one.
XM5 clk_cmp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM6 clk_cmp enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM7 cmp1 enb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XM8 clk_cmp clkb cmp1 vdda sg13_lv_pmos w=2u l=0.13u ng=1

* controller clock, two inverters after clkb
* The driver runs from vddd because its current, 3.4 uA at 50 MHz into the routed controller
* clock net (tt, measured), would otherwise add to the analog quiescent current.
XM9 clk_sq clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; fan-out of 8 into the last stage
XM10 clk_sq clkb vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XM11 clk_ctrl clk_sq vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ; about 0.1 ns edges into the routed clock net at ss_hot
XM12 clk_ctrl clk_sq vddd vddd sg13_lv_pmos w=8u l=0.13u ng=8

* wire estimate
C1 clkb vss 1f
.ends clock_buffer
