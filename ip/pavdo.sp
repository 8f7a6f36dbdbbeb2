* PAVDO top level: analog blocks and the co-simulated controller
* The decks include this file with the arrays and build/controller_cosim.so from 'make cosim'.
.subckt pavdo vin vdda vddd vss vout vref clk en fine

* clock and comparator
Xclock clk en clk_cmp clk_ctrl vdda vddd vss clock_buffer
* controller clock load, the routed clock net up to the controller's root buffer as the flow
* reports it (clock_pin_ff)
Cclock clk_ctrl vss 28f
Xcomparator clk_cmp vref fb set reset vdda vss comparator
Xlatch set reset up up_b vdda vss sr_latch
* EN low clears the decision to down. The comparator cannot decide with both inputs below
* about 0.35 V, so a reference that arrives after EN would leave the controller acting on
* whatever the latch held.
Xclear en up vdda vss latch_clear
* wire to the controller and its capture flop input
Cup up vss 3f
Xdivider vout fb tap_low tap_high vss divider
Xreference vref vss ref_filter

* window comparators on the same clock
* The low one fires below VOUT = 0.6 V / 0.75, the high one above 0.6 V / 0.55. Their reference
* is a node of their own, so that their kick stays off the main comparator's VREF.
Xwindow_reference vref window_ref vss window_reference
Xlow clk_cmp window_ref tap_low low_now low_off vdda vss comparator
Xlow_latch low_now low_off low low_b vdda vss sr_latch
Xhigh clk_cmp tap_high window_ref high_now high_off vdda vss comparator
Xhigh_latch high_now high_off high high_b vdda vss sr_latch
* wires to the controller: each latch's q to its capture flop, qb to the direct path's gates
Clow low vss 3f
Chigh high vss 3f
Clow_b low_b vss 3f
Chigh_b high_b vss 3f

* power stage
Xmain main0 main1 main2 main3 main4 main5 main6 main7 main8 main9 main10 main11 main12 main13 main14 main15 main16 main17 main18 main19 main20 main21 main22 main23 main24 main25 main26 main27 main28 main29 main30 main31 vin vout vddd vss switch_array
Xdither dither0 dither1 dither2 dither3 dither4 dither5 dither6 dither7 vin vout vddd vss dither_array
Xcoarse coarse0 coarse1 coarse2 vin vout vddd vss coarse_array
Xdecap vout vss decap

* controller
* Every XSPICE delay is set, since the defaults of 1 ns would add loop delay. The input bridges
* add none: the controller's 0.2 ns stands for its clock-to-output delay, and up is sampled
* half a cycle after the latch resolves. The 0.2 ns output ramps drive the switch drivers.
Ainputs [high_b low_b high low en up clk_ctrl] [high_b_d low_b_d high_d low_d en_d up_d clk_d] input_bridge
Acontroller [high_b_d low_b_d high_d low_d en_d up_d clk_d] [fine_d coarse2_d coarse1_d coarse0_d dither7_d dither6_d dither5_d dither4_d dither3_d dither2_d dither1_d dither0_d main31_d main30_d main29_d main28_d main27_d main26_d main25_d main24_d main23_d main22_d main21_d main20_d main19_d main18_d main17_d main16_d main15_d main14_d main13_d main12_d main11_d main10_d main9_d main8_d main7_d main6_d main5_d main4_d main3_d main2_d main1_d main0_d] controller_model
Aoutputs [fine_d coarse2_d coarse1_d coarse0_d dither7_d dither6_d dither5_d dither4_d dither3_d dither2_d dither1_d dither0_d main31_d main30_d main29_d main28_d main27_d main26_d main25_d main24_d main23_d main22_d main21_d main20_d main19_d main18_d main17_d main16_d main15_d main14_d main13_d main12_d main11_d main10_d main9_d main8_d main7_d main6_d main5_d main4_d main3_d main2_d main1_d main0_d] [fine coarse2 coarse1 coarse0 dither7 dither6 dither5 dither4 dither3 dither2 dither1 dither0 main31 main30 main29 main28 main27 main26 main25 main24 main23 main22 main21 main20 main19 main18 main17 main16 main15 main14 main13 main12 main11 main10 main9 main8 main7 main6 main5 main4 main3 main2 main1 main0] output_bridge
.model input_bridge adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0 fall_delay=0)
.model output_bridge dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n)
.model controller_model d_cosim (simulation="$ROOT/build/controller_cosim.so" delay=0.2n)
.ends pavdo
