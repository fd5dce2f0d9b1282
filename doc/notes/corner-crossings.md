# Corner crossings

The three locked corners (tt, ss_cold and ff_hot) pair slow devices with cold and a low supply, and fast devices with hot and a high supply. The specification's ranges (-40 to 125 C, 1.6 to 2.0 V, process ss to ff, resistors and capacitors low to high) also allow the five crossings below. Each block's shortest bench was run once at each of them, outside CI.

| Crossing | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.6 | 125 | high |
| ff_hot_low | ff | 1.6 | 125 | low |
| ff_cold | ff | 2.0 | -40 | low |
| ss_cold_low_rc | ss | 1.6 | -40 | low |
| ff_hot_high_rc | ff | 2.0 | 125 | high |

benches/crossings.toml includes signoff/altshift.toml and adds these corners. It sits outside signoff/ so that CI does not run it. `make crossings` runs the benches bootstrap, driver, trim, startup and array at every crossing, two runs at a time, each as `signoff sim benches/crossings.toml BENCH --corner CROSSING --out build/crossings/BENCH_CROSSING -j 1`, and collects the printouts in build/crossings/summary.txt. `make crossings BENCHES="bootstrap driver trim"` runs some of the benches only.

## Judging

A figure is held to every row of signoff/altshift.limits.toml and signoff/altshift.toml that uses it, with the same bar. Three figures have rows: trim.step_mv (trim_step, at most 1.5 mV), startup.err_lsb (startup_conversion, at most 3 LSB) and startup.cal_cycles (startup_cal_time, at most 40 cycles). No row uses a figure of the bootstrap, driver or array benches, so those are listed for the record.

The bootstrap and driver benches do not contain the capacitor array. The trim, start-up and array runs were made on the final design: the extracted array (bridge at 3.11 um), the trim unit at 0.33 um, the array hold and centring varactor, and the sequencer's 1.5-cycle calibration reset. The array bench's own row, array_codes (at most 3 LSB), belongs to signoff/altshift_cdac.toml and is judged here with the same bar.

## Results

ngspice-45, runs of `make crossings` in build/crossings/BENCH_CROSSING. The bootstrap and driver rows come from the first `make crossings`, with the same bootstrap and driver cells. The start-up and array rows come from `make crossings BENCHES="trim startup array"` on the design before the comparator was drawn, with the comparator's schematic. The trim rows come from `make crossings BENCHES=trim` on the drawn comparator with its 2.6/2 um integration load (commit b31b8f6); the start-up and array runs have not been repeated on it.

| Bench | Crossing | Figures | Rows | Run folder |
|---|---|---|---|---|
| bootstrap | ss_hot | track_err_mv 0.0075, track_settle_ns 69, track_tau_ns 2.41, vgs_max_v 1.31, oxide_max_v 1.68, oxide_margin_mv -83.7, boost_v 1.24, g_rst_v 2.36, g_shift_v 2.38, first_close_v 1.24, first_short_mv -0.014, droop_mv 0.936, boost_uw 0.541 | no row | build/crossings/bootstrap_ss_hot |
| bootstrap | ff_hot_low | track_err_mv 0.0793, track_settle_ns 68.9, track_tau_ns 1.62, vgs_max_v 1.26, oxide_max_v 1.69, oxide_margin_mv -90.6, boost_v 1.14, g_rst_v 2.31, g_shift_v 2.34, first_close_v 1.14, first_short_mv 0.048, droop_mv 1.41, boost_uw 0.762 | no row | build/crossings/bootstrap_ff_hot_low |
| bootstrap | ff_cold | track_err_mv 0.0002, track_settle_ns 68.9, track_tau_ns 1.38, vgs_max_v 1.55, oxide_max_v 2.11, oxide_margin_mv -107, boost_v 1.45, g_rst_v 2.68, g_shift_v 2.71, first_close_v 1.45, first_short_mv 0.004, droop_mv 0.514, boost_uw 0.801 | no row | build/crossings/bootstrap_ff_cold |
| bootstrap | ss_cold_low_rc | track_err_mv 0.0002, track_settle_ns 15.5, track_tau_ns 1.61, vgs_max_v 1.25, oxide_max_v 1.68, oxide_margin_mv -83, boost_v 1.16, g_rst_v 2.33, g_shift_v 2.35, first_close_v 1.16, first_short_mv -0.058, droop_mv 0.561, boost_uw 0.466 | no row | build/crossings/bootstrap_ss_cold_low_rc |
| bootstrap | ff_hot_high_rc | track_err_mv 0.0451, track_settle_ns 68.9, track_tau_ns 2.09, vgs_max_v 1.66, oxide_max_v 2.09, oxide_margin_mv -88, boost_v 1.55, g_rst_v 2.72, g_shift_v 2.74, first_close_v 1.55, first_short_mv 0.032, droop_mv 1.2, boost_uw 1.48 | no row | build/crossings/bootstrap_ff_hot_high_rc |
| driver | ss_hot | tau_ns 1.26, settle_ns 11.4, err31_mv 0.00012, overlap_fc 0.00075, energy_fj 44.3, qref_rise_fc 469, qref_fall_fc -3.48, idle_na 2.23 | no row | build/crossings/driver_ss_hot |
| driver | ff_hot_low | tau_ns 0.735, settle_ns 6.57, err31_mv 0.00015, overlap_fc 0.0375, energy_fj 56.3, qref_rise_fc 336, qref_fall_fc -3.96, idle_na 57.9 | no row | build/crossings/driver_ff_hot_low |
| driver | ff_cold | tau_ns 0.581, settle_ns 5.33, err31_mv 0.00021, overlap_fc 4.4e-08, energy_fj 64.6, qref_rise_fc 336, qref_fall_fc -5.04, idle_na 0.0369 | no row | build/crossings/driver_ff_cold |
| driver | ss_cold_low_rc | tau_ns 0.766, settle_ns 7.68, err31_mv 0.00021, overlap_fc 1.4e-10, energy_fj 39.1, qref_rise_fc 333, qref_fall_fc -3.21, idle_na 0.0192 | no row | build/crossings/driver_ss_cold_low_rc |
| driver | ff_hot_high_rc | tau_ns 1.02, settle_ns 8.79, err31_mv 6.4e-05, overlap_fc 0.0009, energy_fj 95.4, qref_rise_fc 471, qref_fall_fc -5.15, idle_na 78.7 | no row | build/crossings/driver_ff_hot_high_rc |
| trim | ss_hot | step_mv 0.892, reach_up_mv 11.5, reach_down_mv 13.6, step_min_mv 0.717, trip16_mv 0.349 | trim_step (at most 1.5 mV): met | build/crossings/trim_ss_hot |
| trim | ff_hot_low | step_mv 1.05, reach_up_mv 13.6, reach_down_mv 16.0, step_min_mv 0.870, trip16_mv 0.518 | trim_step (at most 1.5 mV): met | build/crossings/trim_ff_hot_low |
| trim | ff_cold | step_mv 0.958, reach_up_mv 12.4, reach_down_mv 14.6, step_min_mv 0.783, trip16_mv 0.302 | trim_step (at most 1.5 mV): met | build/crossings/trim_ff_cold |
| trim | ss_cold_low_rc | step_mv 0.717, reach_up_mv 9.16, reach_down_mv 10.8, step_min_mv 0.586, trip16_mv 0.356 | trim_step (at most 1.5 mV): met | build/crossings/trim_ss_cold_low_rc |
| trim | ff_hot_high_rc | step_mv 1.20, reach_up_mv 15.3, reach_down_mv 18.1, step_min_mv 0.958, trip16_mv 0.356 | trim_step (at most 1.5 mV): met | build/crossings/trim_ff_hot_high_rc |
| startup | ss_hot | cal_cycles 20, trim_code 15, code_509 509, code_515 515, err_lsb 0 | startup_conversion (at most 3 LSB): met, startup_cal_time (at most 40 cycles): met | build/crossings/startup_ss_hot |
| startup | ff_hot_low | cal_cycles 20, trim_code 15, code_509 509, code_515 515, err_lsb 0 | startup_conversion (at most 3 LSB): met, startup_cal_time (at most 40 cycles): met | build/crossings/startup_ff_hot_low |
| startup | ff_cold | cal_cycles 20, trim_code 15, code_509 509, code_515 515, err_lsb 0 | startup_conversion (at most 3 LSB): met, startup_cal_time (at most 40 cycles): met | build/crossings/startup_ff_cold |
| startup | ss_cold_low_rc | cal_cycles 20, trim_code 15, code_509 509, code_515 515, err_lsb 0 | startup_conversion (at most 3 LSB): met, startup_cal_time (at most 40 cycles): met | build/crossings/startup_ss_cold_low_rc |
| startup | ff_hot_high_rc | cal_cycles 20, trim_code 15, code_509 509, code_515 515, err_lsb 0 | startup_conversion (at most 3 LSB): met, startup_cal_time (at most 40 cycles): met | build/crossings/startup_ff_hot_high_rc |
| array | ss_hot | code_err_lsb 1.2, beta_msb 0.313, beta_lsb 0.43, cp_lsb_ff 16.4, lnode_coupling_ff 2.43, bridge_error_ff -0.248, lsb_weight 0.992, shift_step_lsb -2.08, rst_half_mv 0.105, lnode_hold_min_v -0.0292, lnode_hold_max_v 1.01, coupling_max_ff 1.05 | no row (array_codes, at most 3 LSB, belongs to signoff/altshift_cdac.toml: met) | build/crossings/array_ss_hot |
| array | ff_hot_low | code_err_lsb 1.52, beta_msb 0.433, beta_lsb 0.595, cp_lsb_ff 16.3, lnode_coupling_ff 2.43, bridge_error_ff 0.0265, lsb_weight 1, shift_step_lsb -2.68, rst_half_mv 0.0948, lnode_hold_min_v -0.0288, lnode_hold_max_v 0.991, coupling_max_ff 1.05 | no row (array_codes, at most 3 LSB, belongs to signoff/altshift_cdac.toml: met) | build/crossings/array_ff_hot_low |
| array | ff_cold | code_err_lsb 1.23, beta_msb 0.433, beta_lsb 0.595, cp_lsb_ff 16.2, lnode_coupling_ff 2.47, bridge_error_ff 0.0825, lsb_weight 1, shift_step_lsb -2.65, rst_half_mv 0.0146, lnode_hold_min_v -0.0292, lnode_hold_max_v 0.991, coupling_max_ff 1.05 | no row (array_codes, at most 3 LSB, belongs to signoff/altshift_cdac.toml: met) | build/crossings/array_ff_cold |
| array | ss_cold_low_rc | code_err_lsb 1.57, beta_msb 0.433, beta_lsb 0.595, cp_lsb_ff 16.3, lnode_coupling_ff 2.47, bridge_error_ff 0.0772, lsb_weight 1, shift_step_lsb -2.66, rst_half_mv 0.0289, lnode_hold_min_v -0.0285, lnode_hold_max_v 0.991, coupling_max_ff 1.05 | no row (array_codes, at most 3 LSB, belongs to signoff/altshift_cdac.toml: met) | build/crossings/array_ss_cold_low_rc |
| array | ff_hot_high_rc | code_err_lsb 0.952, beta_msb 0.313, beta_lsb 0.43, cp_lsb_ff 16.3, lnode_coupling_ff 2.43, bridge_error_ff -0.243, lsb_weight 0.992, shift_step_lsb -2.01, rst_half_mv 0.0493, lnode_hold_min_v -0.0298, lnode_hold_max_v 1.01, coupling_max_ff 1.05 | no row (array_codes, at most 3 LSB, belongs to signoff/altshift_cdac.toml: met) | build/crossings/array_ff_hot_high_rc |

## Failures

Two start-up runs of the first `make crossings` failed. Each has its own note.

| Crossing | Failure | Note | State |
|---|---|---|---|
| ss_hot | err_lsb 4 against 3 LSB, trim code 10, with the calibration reset held for half a cycle | doc/notes/calibration-reset.md | mended: the sequencer holds the calibration reset for 1.5 cycles, and the rerun above gives err_lsb 0 with trim code 15 |
| ff_cold | transient stopped with timestep too small at a clock edge | doc/notes/startup-timestep.md | mended in the bench with 20 fF on clk, rerun at every crossing and the locked corners |

The worst case over the crossings is the array bench's code error of 1.57 LSB at ss_cold_low_rc (array_codes allows 3), and every start-up run converts both inputs exactly.

## Figures without a row

oxide_margin_mv of the bootstrap is negative at every crossing, as at the locked corners. ff_cold is the worst at -107.4 mV, beyond the -100.5 mV of ff_hot, which the pending row bootstrap_overstress lists. The largest trim step of the crossings, 1.20 mV at ff_hot_high_rc, equals that of ff_hot and is listed in trim_step_budget.
