* estimated loads of the drawn comparator
* each value is the generated devices' own part, from magic's extraction of every generated
* cell on its own, plus the wiring planned in layout/altshift_comparator.tcl: metal2 track,
* metal3 and metal4 riser lengths, metal1 landings and gate bars, times the unit values of lone
* test wires (doc/notes/comparator-layout.md, Estimated loads). couplings under 0.1 ff, or
* 0.02 ff among the input, integration, tail, eval, pre_b and regeneration nets, are taken to
* vss at both ends.
* ngspice reads the text after '$' as a comment: devices plus wiring, in ff.
.subckt altshift_comparator_loads inp inn int_p int_n tail eval pre_b reg_p reg_n set rst clk clk_b en gate_s sr_s sr_r q qb q_b dout t0 t1 t2 t3 t4 sel0 sel1 sel2 sel3 sel4 ref0 ref1 ref2 ref3 ref4 vdd vss

* input pair and integration nodes
c_inp_inn inp inn 0.867f $ 0.12 + 0.75
c_inp_int_p inp int_p 0.355f $ 0.29 + 0.07
c_inp_int_n inp int_n 0.226f $ 0.07 + 0.15
c_inp_tail inp tail 0.355f $ 0.29 + 0.07
c_inp_eval inp eval 0.633f $ 0.48 + 0.15
c_inp_vss inp vss 4.690f $ 2.10 + 2.59
c_inn_int_p inn int_p 0.180f $ 0.07 + 0.11
c_inn_int_n inn int_n 0.355f $ 0.29 + 0.07
c_inn_tail inn tail 0.355f $ 0.29 + 0.07
c_inn_eval inn eval 0.633f $ 0.48 + 0.15
c_inn_vss inn vss 4.589f $ 2.10 + 2.49
c_int_p_int_n int_p int_n 0.422f $ 0.00 + 0.42
c_int_p_tail int_p tail 0.137f $ 0.13 + 0.01
c_int_p_eval int_p eval 0.080f $ 0.02 + 0.06
c_int_p_reg_p int_p reg_p 0.250f $ 0.25 + 0.00
c_int_p_reg_n int_p reg_n 0.030f $ 0.03 + 0.00
c_int_p_sel3 int_p sel3 0.187f $ 0.19 + 0.00
c_int_p_sel4 int_p sel4 0.373f $ 0.37 + 0.00
c_int_p_vdd int_p vdd 0.454f $ 0.18 + 0.27
c_int_p_vss int_p vss 13.757f $ 7.03 + 6.72
c_int_n_tail int_n tail 0.216f $ 0.13 + 0.09
c_int_n_eval int_n eval 0.080f $ 0.02 + 0.06
c_int_n_reg_p int_n reg_p 0.030f $ 0.03 + 0.00
c_int_n_reg_n int_n reg_n 0.250f $ 0.25 + 0.00
c_int_n_ref3 int_n ref3 0.187f $ 0.19 + 0.00
c_int_n_ref4 int_n ref4 0.373f $ 0.37 + 0.00
c_int_n_vdd int_n vdd 0.454f $ 0.18 + 0.27
c_int_n_vss int_n vss 13.815f $ 7.03 + 6.78
c_tail_eval tail eval 0.453f $ 0.03 + 0.42
c_tail_vdd tail vdd 0.143f $ 0.08 + 0.06
c_tail_vss tail vss 2.312f $ 0.20 + 2.12

* evaluation and regeneration
c_eval_pre_b eval pre_b 1.539f $ 0.12 + 1.42
c_eval_reg_p eval reg_p 0.158f $ 0.02 + 0.14
c_eval_reg_n eval reg_n 0.158f $ 0.02 + 0.14
c_eval_vdd eval vdd 1.221f $ 1.16 + 0.06
c_eval_vss eval vss 13.765f $ 2.61 + 11.15
c_pre_b_reg_p pre_b reg_p 0.136f $ 0.00 + 0.14
c_pre_b_reg_n pre_b reg_n 0.136f $ 0.00 + 0.14
c_pre_b_clk_b pre_b clk_b 0.491f $ 0.04 + 0.45
c_pre_b_gate_s pre_b gate_s 0.141f $ 0.14 + 0.00
c_pre_b_qb pre_b qb 0.429f $ 0.00 + 0.43
c_pre_b_vdd pre_b vdd 0.522f $ 0.52 + 0.00
c_pre_b_vss pre_b vss 6.429f $ 0.94 + 5.48
c_reg_p_reg_n reg_p reg_n 1.399f $ 0.12 + 1.28
c_reg_p_set reg_p set 0.819f $ 0.03 + 0.78
c_reg_p_vdd reg_p vdd 0.641f $ 0.64 + 0.00
c_reg_p_vss reg_p vss 6.051f $ 1.01 + 5.04
c_reg_n_rst reg_n rst 0.819f $ 0.03 + 0.78
c_reg_n_vdd reg_n vdd 0.641f $ 0.64 + 0.00
c_reg_n_vss reg_n vss 6.051f $ 1.01 + 5.04
c_set_sel3 set sel3 0.727f $ 0.00 + 0.73
c_set_vdd set vdd 0.256f $ 0.26 + 0.00
c_set_vss set vss 3.367f $ 0.59 + 2.78
c_rst_q rst q 0.204f $ 0.01 + 0.19
c_rst_ref3 rst ref3 0.727f $ 0.00 + 0.73
c_rst_vdd rst vdd 0.256f $ 0.26 + 0.00
c_rst_vss rst vss 3.222f $ 0.58 + 2.64

* clock gate and latch
c_clk_vss clk vss 0.871f $ 0.45 + 0.42
c_clk_b_gate_s clk_b gate_s 0.109f $ 0.02 + 0.09
c_clk_b_qb clk_b qb 0.178f $ 0.00 + 0.18
c_clk_b_vdd clk_b vdd 0.243f $ 0.24 + 0.00
c_clk_b_vss clk_b vss 1.875f $ 0.57 + 1.31
c_en_vss en vss 0.862f $ 0.46 + 0.40
c_gate_s_vss gate_s vss 0.842f $ 0.36 + 0.49
c_sr_s_q sr_s q 0.367f $ 0.28 + 0.09
c_sr_s_vdd sr_s vdd 0.328f $ 0.33 + 0.00
c_sr_s_vss sr_s vss 0.834f $ 0.36 + 0.48
c_sr_r_qb sr_r qb 0.367f $ 0.28 + 0.09
c_sr_r_vdd sr_r vdd 0.328f $ 0.33 + 0.00
c_sr_r_vss sr_r vss 0.834f $ 0.36 + 0.48
c_q_qb q qb 0.733f $ 0.09 + 0.64
c_q_vdd q vdd 0.182f $ 0.18 + 0.00
c_q_vss q vss 4.033f $ 1.13 + 2.90
c_qb_vss qb vss 2.589f $ 0.88 + 1.71
c_q_b_vdd q_b vdd 0.256f $ 0.26 + 0.00
c_q_b_vss q_b vss 2.185f $ 0.64 + 1.55
c_dout_vdd dout vdd 0.303f $ 0.30 + 0.00
c_dout_vss dout vss 1.737f $ 0.44 + 1.30

* trim selects and drivers
c_t0_vss t0 vss 1.622f $ 0.44 + 1.18
c_t1_sel1 t1 sel1 0.109f $ 0.04 + 0.07
c_t1_vss t1 vss 1.497f $ 0.42 + 1.08
c_t2_sel2 t2 sel2 0.133f $ 0.06 + 0.07
c_t2_vdd t2 vdd 0.101f $ 0.10 + 0.00
c_t2_vss t2 vss 1.340f $ 0.33 + 1.01
c_t3_sel3 t3 sel3 0.197f $ 0.13 + 0.07
c_t3_vdd t3 vdd 0.202f $ 0.20 + 0.00
c_t3_vss t3 vss 2.783f $ 0.67 + 2.11
c_t4_sel4 t4 sel4 0.326f $ 0.26 + 0.07
c_t4_vdd t4 vdd 0.404f $ 0.40 + 0.00
c_t4_vss t4 vss 5.669f $ 1.34 + 4.33
c_sel0_sel1 sel0 sel1 0.864f $ 0.00 + 0.86
c_sel0_vss sel0 vss 2.989f $ 0.46 + 2.53
c_sel1_vdd sel1 vdd 0.155f $ 0.16 + 0.00
c_sel1_vss sel1 vss 3.191f $ 0.54 + 2.65
c_sel2_vdd sel2 vdd 0.303f $ 0.30 + 0.00
c_sel2_vss sel2 vss 4.172f $ 0.91 + 3.26
c_sel3_vdd sel3 vdd 0.607f $ 0.61 + 0.00
c_sel3_vss sel3 vss 5.864f $ 1.53 + 4.33
c_sel4_vdd sel4 vdd 1.214f $ 1.21 + 0.00
c_sel4_vss sel4 vss 12.539f $ 2.96 + 9.58
c_ref0_ref1 ref0 ref1 0.864f $ 0.00 + 0.86
c_ref0_vdd ref0 vdd 0.149f $ 0.08 + 0.07
c_ref0_vss ref0 vss 2.908f $ 0.38 + 2.53
c_ref1_vdd ref1 vdd 0.223f $ 0.16 + 0.07
c_ref1_vss ref1 vss 3.300f $ 0.58 + 2.72
c_ref2_vdd ref2 vdd 0.371f $ 0.30 + 0.07
c_ref2_vss ref2 vss 4.305f $ 0.97 + 3.33
c_ref3_vdd ref3 vdd 0.607f $ 0.61 + 0.00
c_ref3_vss ref3 vss 6.061f $ 1.66 + 4.40
c_ref4_vdd ref4 vdd 1.540f $ 1.47 + 0.07
c_ref4_vss ref4 vss 12.607f $ 2.96 + 9.65
c_vdd_vss vdd vss 23.081f $ 16.83 + 6.25
.ends
