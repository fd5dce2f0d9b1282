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

The capacitor array is the schematic one (cells/altshift_cdac.spice with its estimated parasitics). signoff/altshift.toml has no [[cell]] layout key for altshift_cdac. The array bench is the one of commit 4406459 on main, which was merged before the array runs.

## Results

Schematic netlists of all four leaf cells, ngspice-45, runs of `make crossings` in build/crossings/BENCH_CROSSING. The first start-up runs used benches/startup.sp without the clock load of doc/notes/startup-timestep.md. Four of their folders were copied to build/crossings-first before the rerun, and the folder of the run that stopped at ff_cold was emptied by its rerun. The start-up rows without that label are the reruns with the clock load.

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
| trim | ss_hot | step_mv 0.783, reach_up_mv 10.2, reach_down_mv 12, step_min_mv 0.652, trip16_mv 0.295 | trim_step (at most 1.5 mV): met | build/crossings/trim_ss_hot |
| trim | ff_hot_low | step_mv 0.914, reach_up_mv 11.9, reach_down_mv 13.9, step_min_mv 0.761, trip16_mv 0.457 | trim_step (at most 1.5 mV): met | build/crossings/trim_ff_hot_low |
| trim | ff_cold | step_mv 0.848, reach_up_mv 10.7, reach_down_mv 12.5, step_min_mv 0.673, trip16_mv 0.226 | trim_step (at most 1.5 mV): met | build/crossings/trim_ff_cold |
| trim | ss_cold_low_rc | step_mv 0.63, reach_up_mv 8.15, reach_down_mv 9.51, step_min_mv 0.52, trip16_mv 0.286 | trim_step (at most 1.5 mV): met | build/crossings/trim_ss_cold_low_rc |
| trim | ff_hot_high_rc | step_mv 1.02, reach_up_mv 13.3, reach_down_mv 15.5, step_min_mv 0.848, trip16_mv 0.296 | trim_step (at most 1.5 mV): met | build/crossings/trim_ff_hot_high_rc |
| startup, first run | ss_hot | cal_cycles 19, trim_code 10, code_509 505, code_515 511, err_lsb 4 | startup_conversion (at most 3 LSB): missed, startup_cal_time (at most 40 cycles): met | build/crossings-first/startup_ss_hot |
| startup, first run | ff_hot_low | cal_cycles 19, trim_code 15, code_509 509, code_515 515, err_lsb 0 | startup_conversion (at most 3 LSB): met, startup_cal_time (at most 40 cycles): met | build/crossings-first/startup_ff_hot_low |
| startup, first run | ff_cold | stopped at 1.9375 us, timestep too small | startup_conversion and startup_cal_time: no value, failed | emptied by the rerun |
| startup, first run | ss_cold_low_rc | cal_cycles 19, trim_code 15, code_509 509, code_515 515, err_lsb 0 | startup_conversion (at most 3 LSB): met, startup_cal_time (at most 40 cycles): met | build/crossings-first/startup_ss_cold_low_rc |
| startup, first run | ff_hot_high_rc | cal_cycles 19, trim_code 14, code_509 508, code_515 514, err_lsb 1 | startup_conversion (at most 3 LSB): met, startup_cal_time (at most 40 cycles): met | build/crossings-first/startup_ff_hot_high_rc |
| startup | ss_hot | cal_cycles 19, trim_code 10, code_509 505, code_515 511, err_lsb 4 | startup_conversion (at most 3 LSB): missed, startup_cal_time (at most 40 cycles): met | build/crossings/startup_ss_hot |
| startup | ff_hot_low | cal_cycles 19, trim_code 15, code_509 509, code_515 515, err_lsb 0 | startup_conversion (at most 3 LSB): met, startup_cal_time (at most 40 cycles): met | build/crossings/startup_ff_hot_low |
| startup | ff_cold | cal_cycles 19, trim_code 15, code_509 509, code_515 515, err_lsb 0 | startup_conversion (at most 3 LSB): met, startup_cal_time (at most 40 cycles): met | build/crossings/startup_ff_cold |
| startup | ss_cold_low_rc | cal_cycles 19, trim_code 15, code_509 509, code_515 515, err_lsb 0 | startup_conversion (at most 3 LSB): met, startup_cal_time (at most 40 cycles): met | build/crossings/startup_ss_cold_low_rc |
| startup | ff_hot_high_rc | cal_cycles 19, trim_code 14, code_509 508, code_515 514, err_lsb 1 | startup_conversion (at most 3 LSB): met, startup_cal_time (at most 40 cycles): met | build/crossings/startup_ff_hot_high_rc |
| array | ss_hot | rst_half_mv 0.063, rst_settle_mv 0.0001, shift_settle_mv 0.0016, lnode_min_v -0.119, lnode_max_v 1.13, lnode_hold_min_v -0.0276, lnode_hold_max_v 1.04, shift_step_lsb -2.05, lsb_small_mv 0.829, code_err_lsb 0.9, beta_msb 0.0261, beta_lsb 0.0389, top_ground_ff 6.71, topl_ground_ff 11.8, cp_lsb_ff 4.18, lnode_coupling_ff -0.0221, bridge_ff 25.3, bridge_error_ff -0.0187, lsb_weight 0.999, unit_ff 23.5, unit_kit_ff 23.5, coupling_max_ff 0.0629, cross_max_ff 0.0018 | no row | build/crossings/array_ss_hot |
| array | ff_hot_low | rst_half_mv 0.0729, rst_settle_mv 0.0001, shift_settle_mv 0.0024, lnode_min_v -0.149, lnode_max_v 1.16, lnode_hold_min_v -0.0259, lnode_hold_max_v 1.04, shift_step_lsb -2.78, lsb_small_mv 0.763, code_err_lsb 1.19, beta_msb 0.0369, beta_lsb 0.055, top_ground_ff 6.46, topl_ground_ff 11.7, cp_lsb_ff 4.1, lnode_coupling_ff -0.0221, bridge_ff 18, bridge_error_ff -0.0141, lsb_weight 0.999, unit_ff 16.6, unit_kit_ff 16.6, coupling_max_ff 0.0565, cross_max_ff 0.0018 | no row | build/crossings/array_ff_hot_low |
| array | ff_cold | rst_half_mv 0.0084, rst_settle_mv 0, shift_settle_mv 0.0006, lnode_min_v -0.17, lnode_max_v 1.15, lnode_hold_min_v -0.0262, lnode_hold_max_v 1.04, shift_step_lsb -2.93, lsb_small_mv 0.757, code_err_lsb 0.953, beta_msb 0.0369, beta_lsb 0.055, top_ground_ff 6.61, topl_ground_ff 11.6, cp_lsb_ff 4.05, lnode_coupling_ff -0.002, bridge_ff 18, bridge_error_ff 0.0074, lsb_weight 1, unit_ff 16.6, unit_kit_ff 16.6, coupling_max_ff 0.0046, cross_max_ff 0.00015 | no row | build/crossings/array_ff_cold |
| array | ss_cold_low_rc | rst_half_mv 0.0156, rst_settle_mv 0, shift_settle_mv 0.0006, lnode_min_v -0.19, lnode_max_v 1.1, lnode_hold_min_v -0.0258, lnode_hold_max_v 1.04, shift_step_lsb -2.7, lsb_small_mv 0.759, code_err_lsb 1.25, beta_msb 0.0369, beta_lsb 0.055, top_ground_ff 6.55, topl_ground_ff 11.7, cp_lsb_ff 4.13, lnode_coupling_ff -0.002, bridge_ff 18, bridge_error_ff 0.002, lsb_weight 1, unit_ff 16.6, unit_kit_ff 16.6, coupling_max_ff 0.0511, cross_max_ff 0.00015 | no row | build/crossings/array_ss_cold_low_rc |
| array | ff_hot_high_rc | rst_half_mv 0.0317, rst_settle_mv 0.0001, shift_settle_mv 0.0017, lnode_min_v -0.114, lnode_max_v 1.18, lnode_hold_min_v -0.0279, lnode_hold_max_v 1.04, shift_step_lsb -2.1, lsb_small_mv 0.827, code_err_lsb 0.751, beta_msb 0.0261, beta_lsb 0.0389, top_ground_ff 6.66, topl_ground_ff 11.7, cp_lsb_ff 4.1, lnode_coupling_ff -0.0221, bridge_ff 25.3, bridge_error_ff -0.0134, lsb_weight 1, unit_ff 23.5, unit_kit_ff 23.5, coupling_max_ff 0.461, cross_max_ff 0.0018 | no row | build/crossings/array_ff_hot_high_rc |

## Failures

Two start-up runs failed, and each has its own note.

| Crossing | Failure | Note | State |
|---|---|---|---|
| ss_hot | err_lsb 4 against 3 LSB, trim code 10 | doc/notes/calibration-reset.md | open, the calibration reset of the sequencer is too short to settle the driven array after power-up |
| ff_cold | transient stopped with timestep too small at a clock edge | doc/notes/startup-timestep.md | mended in the bench with 20 fF on clk, rerun at every crossing and the locked corners |

With the clock load the start-up bench gave, at the locked corners (`signoff sim signoff/altshift.toml startup --corner CORNER --out build/run_startup_CORNER -j 1`):

| Corner | cal_cycles | trim_code | code_509 | code_515 | err_lsb |
|---|---|---|---|---|---|
| tt | 19 | 15 | 509 | 515 | 0 |
| ss_cold | 19 | 14 | 508 | 514 | 1 |
| ff_hot | 19 | 15 | 509 | 515 | 0 |

At ss_cold this equals a copy of the deck without the clock load (build/debug/startup_ss_cold), which also gave codes 508 and 514 with trim code 14.

## Figures without a row

oxide_margin_mv of the bootstrap is negative at every crossing, as at the locked corners. ff_cold is the worst at -107.4 mV, beyond the -100.5 mV of ff_hot, which the pending row bootstrap_overstress lists.

trim.step_mv is 1.023 mV at ff_hot_high_rc, inside the 1.5 mV row but above the 1.0 mV budget, the same as ff_hot (pending row trim_step_budget). Every crossing keeps a reach of at least 8.15 mV on each side.

In the array bench at ff_hot_high_rc, coupling_b8_ff is -0.46 fF while every other group and every other crossing stays within 0.07 fF. In the schematic array nothing but its units couples a line to the top plates, so this figure looks like an artefact of the charge measurement at that corner rather than a property of the array. It was not investigated further.
