.subckt altshift vdd vss vref vcm vin clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ done cal_done

xcore vin vref vcm clk rst_n ph rst shift en t0 t1 t2 t3 t4 hiz_large
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dout vdd vss altshift_core

* sequencer, run by d_cosim from the library that the deck names as altshift_sequencer_model
ain_bridge [dout rst_n clk] [dout_l rst_n_l clk_l] altshift_to_logic
asequencer [dout_l rst_n_l clk_l]
+ [cal_done_l done_l code9_l code8_l code7_l code6_l code5_l code4_l code3_l code2_l code1_l code0_l
+ d9_l d8_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l hiz_large_l t4_l t3_l t2_l t1_l t0_l
+ en_l shift_l rst_l ph_l] altshift_sequencer_model
aout_bridge
+ [cal_done_l done_l code9_l code8_l code7_l code6_l code5_l code4_l code3_l code2_l code1_l code0_l
+ d9_l d8_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l hiz_large_l t4_l t3_l t2_l t1_l t0_l
+ en_l shift_l rst_l ph_l]
+ [cal_done done code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 hiz_large t4 t3 t2 t1 t0
+ en shift rst ph] altshift_to_analog

* a standard cell's edges; thresholds at half supply
.model altshift_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model altshift_to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

.ends altshift
