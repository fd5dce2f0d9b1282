* trim unit and binary banks
* the unit is a mos varactor, because the smallest kit mim cap is over ten times its 0.75 ff swing
.subckt altshift_comparator_trim1 gate sel vss
xcap sel gate sel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt altshift_comparator_trim2 gate sel vss
xa gate sel vss altshift_comparator_trim1
xb gate sel vss altshift_comparator_trim1
.ends

.subckt altshift_comparator_trim4 gate sel vss
xa gate sel vss altshift_comparator_trim2
xb gate sel vss altshift_comparator_trim2
.ends

.subckt altshift_comparator_trim8 gate sel vss
xa gate sel vss altshift_comparator_trim4
xb gate sel vss altshift_comparator_trim4
.ends

.subckt altshift_comparator_trim16 gate sel vss
xa gate sel vss altshift_comparator_trim8
xb gate sel vss altshift_comparator_trim8
.ends

.subckt altshift_comparator inp inn clk en t0 t1 t2 t3 t4 dout vdd vss

* clock gate
xclk_n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclk_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_na pre_b clk_b gate_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_nb gate_s en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_pa pre_b clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_pb pre_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xeval_n eval pre_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xeval_p eval pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair and tail
xtail tail eval vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin_p int_p inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_n int_n inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regeneration
xreg_np reg_p reg_n int_p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xreg_nn reg_n reg_p int_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xreg_pp reg_p reg_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xreg_pn reg_n reg_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* precharge
* the tail is precharged too, so that every evaluation starts its kick from the same level
xpre_t tail eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_ip int_p eval vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_in int_n eval vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_rp reg_p eval vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_rn reg_n eval vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kick cancellation
* the channel under these gates vanishes as eval rises and returns about the charge that the
* pair's channel takes from the input, which a floating top plate would otherwise see as offset
xkick_p eval inp eval vss sky130_fd_pr__nfet_01v8 w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
xkick_n eval inn eval vss sky130_fd_pr__nfet_01v8 w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38

* cgd neutralisation
* half-width devices with drain and source joined match the pair's 1.0 ff overlap in saturation
xneu_p int_n inp int_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xneu_n int_p inn int_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integration load
xload_p vss int_p vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78
xload_n vss int_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78

* trim on int_p
* each driver scales with its bank, so that the channel current of every unit sees the same bounce
xsel_n0 sel0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_p0 sel0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_n1 sel1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel_p1 sel1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel_n2 sel2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel_p2 sel2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel_n3 sel3 t3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsel_p3 sel3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsel_n4 sel4 t4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xsel_p4 sel4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xtrim_p0 int_p sel0 vss altshift_comparator_trim1
xtrim_p1 int_p sel1 vss altshift_comparator_trim2
xtrim_p2 int_p sel2 vss altshift_comparator_trim4
xtrim_p3 int_p sel3 vss altshift_comparator_trim8
xtrim_p4 int_p sel4 vss altshift_comparator_trim16

* trim balance on int_n
* the same banks and drivers held at code 16, so the two sides are identical there
xref_n0 ref0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref_p0 ref0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref_n1 ref1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xref_p1 ref1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xref_n2 ref2 vss vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xref_p2 ref2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xref_n3 ref3 vss vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xref_p3 ref3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xref_n4 ref4 vdd vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xref_p4 ref4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xtrim_n0 int_n ref0 vss altshift_comparator_trim1
xtrim_n1 int_n ref1 vss altshift_comparator_trim2
xtrim_n2 int_n ref2 vss altshift_comparator_trim4
xtrim_n3 int_n ref3 vss altshift_comparator_trim8
xtrim_n4 int_n ref4 vss altshift_comparator_trim16

* output latch
* q and qb sit at the metastable point in the operating point, so dout is defined only after the first evaluation
xbuf_np set reg_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_pp set reg_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_nn rst reg_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_pn rst reg_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsr_na q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr_nb q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr_pa sr_s rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsr_pb q qb sr_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsr_nc qb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr_nd qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr_pc sr_r set vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsr_pd qb q sr_r vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xout_n1 q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_p1 q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_n2 dout q_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_p2 dout q_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends
