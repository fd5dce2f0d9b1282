# Power by block

benches/power.py runs the circuit of benches/conv.sp (start-up trim, then its first four inputs, 3, 250, 509 and 511) with every block of altshift_core on its own vdd net, each fed from vdd through a 0 V probe. It reads the cells from altshift_core itself and refuses an instance that draws from vdd without belonging to a block, and it exits non-zero unless the probes carry the supply current within 0.5 %. Power is averaged over four frames from one period after cal_done, as the conversion bench averages over eight. The figures below were made with the former inputs, whose first four were 3, 131, 250 and 509, and have not been rerun with the present ones. The reset figures average the vdd power between 100 and 195 ns, while rst_n is low and the clock runs, so the comparator does not evaluate and no bottom plate switches.

| Figure | Meaning |
|---|---|
| power_uw | vdd and VREF power over the four frames |
| power_BLOCK_uw | vdd power of one block (bootstrap, drivers, comparator, array, hold) |
| power_vref_uw | VREF power, the charge that the drivers take from the vref pin |
| share_BLOCK_pct, share_vref_pct | each of these over power_uw |
| reset_BLOCK_uw, reset_total_uw | vdd power while rst_n is low |

## Results

Runs of `signoff sim signoff/altshift.toml power --corner tt` and `--corner ff_hot` (schematic netlists).

| Block | tt (uW) | tt share | ff_hot (uW) | ff_hot share | ff_hot with rst_n low (uW) |
|---|---|---|---|---|---|
| comparator | 9.80 | 73.5 % | 23.52 | 69.7 % | 8.99 |
| drivers | 1.18 | 8.9 % | 5.72 | 16.9 % | 4.15 |
| VREF | 1.66 | 12.4 % | 1.44 | 4.3 % | |
| bootstrap | 0.63 | 4.7 % | 1.67 | 4.9 % | 0.55 |
| hold | 0.04 | 0.3 % | 0.97 | 2.9 % | 0.00 |
| array (shift dummy driver) | 0.02 | 0.2 % | 0.44 | 1.3 % | 0.68 |
| total | 13.34 | | 33.74 | | 14.37 |

The four frames give 13.34 uW at tt, against 12.98 uW over the eight frames of the conversion bench, because the inputs differ. The comparator takes three quarters of the power at tt, above its 7 uW budget. Its switched integration load and kick cancellation devices are charged on every one of the 11 evaluations of a frame, and the clock inverter of the clock gate switches on all 16 cycles.

## What draws the power at ff_hot

At ff_hot the converter draws 33.7 uW, of which 14.4 uW is drawn with rst_n low, where nothing but the clock gate switches. Most of that is subthreshold leakage at 125 C and 2.0 V. The comparator alone draws 8.30 uW in a transient at ff_hot with en low and the clock stopped, and 0.006 uW at tt. Per-device currents of that run (a development deck of the comparator alone, savecurrents) show where it goes:

| Device | Leakage at ff_hot (nA) |
|---|---|
| trim driver of bit 4, int_p side (xsel_p4 off, 6.72 um) | 1289 |
| balance driver of bit 4, int_n side (xref_p4 off, 6.72 um) | 1289 |
| eval driver (xeval_n and xeval_p) | 625 |
| output SR latch | 336 |
| every other device | below 152 each |

The bit-4 drivers hold their outputs low at the reset code, so their 6.72 um PMOS devices are off and leak 190 nA/um, which is 5.2 uW of the comparator's 8.3 uW. Each of the twelve bottom-plate drivers leaks 0.18 uA from vdd in its logic at ff_hot (an operating point of one driver with d and hiz low), 4.4 uW in all. The rest (33.7 - 14.4 = 19.3 uW) is about 1.5 times the same part at tt (13.1 uW), against the factor of (2.0 / 1.8)^2 = 1.23 that the supply alone would give.

The power row is a limit at tt only. Leakage at ff_hot could be cut by giving the trim and balance drivers high-threshold PMOS devices (pfet_01v8_hvt), which do not switch during a conversion, so their speed does not matter. That change has not been tried.

## On the drawn array

With the extracted array, the trim unit at 0.33 um and the 1.5-cycle calibration reset, `signoff sim signoff/altshift.toml power --corner tt` and `--corner ff_hot` give:

| Block | tt (uW) | tt share | ff_hot (uW) | ff_hot share |
|---|---|---|---|---|
| comparator | 9.91 | 69.1 % | 23.70 | 67.7 % |
| drivers | 1.18 | 8.3 % | 5.71 | 16.3 % |
| VREF | 2.52 | 17.6 % | 2.30 | 6.6 % |
| bootstrap | 0.64 | 4.5 % | 1.68 | 4.8 % |
| hold | 0.05 | 0.3 % | 0.97 | 2.8 % |
| array (shift dummy driver) | 0.04 | 0.3 % | 0.66 | 1.9 % |
| total | 14.34 | | 35.03 | |

The VREF power grows on the drawn array, which agrees with the larger bottom-plate parasitics of the extraction (beta of 0.31 to 0.60, doc/notes/cdac-array.md); the runs did not separate the causes. The reset-window figures above were not rerun.

With the conversion bench's present inputs, whose first four frames are 3, 250, 509 and 511, `signoff sim signoff/altshift.toml power --corner tt --out build/run_power_tt -j 1` and the same at ff_hot (commit 1456b2c) give:

| Block | tt (uW) | tt share | ff_hot (uW) | ff_hot share | ff_hot with rst_n low (uW) |
|---|---|---|---|---|---|
| comparator | 9.84 | 65.8 % | 23.72 | 66.6 % | 8.99 |
| drivers | 1.25 | 8.4 % | 5.72 | 16.1 % | 4.15 |
| VREF | 3.13 | 20.9 % | 2.85 | 8.0 % | |
| bootstrap | 0.64 | 4.3 % | 1.68 | 4.7 % | 0.55 |
| hold | 0.05 | 0.3 % | 0.97 | 2.7 % | 0.00 |
| array (shift dummy driver) | 0.04 | 0.3 % | 0.66 | 1.9 % | 1.08 |
| total | 14.95 | | 35.60 | | 14.77 |

The VREF share grows because inputs 509 and 511 take the costlier bit-shift path (doc/notes/model-agreement.md). With rst_n low the converter draws 0.24 uW at tt.

## On the drawn comparator

With the extracted comparator beside the extracted array, `signoff sim signoff/altshift.toml power --corner tt,ss_cold,ff_hot --out build/run_power -j 2` on a clean clone at commit ad68851 gives, over the same four frames:

| Block | tt (uW) | tt share | ss_cold (uW) | ss_cold share | ff_hot (uW) | ff_hot share | ff_hot with rst_n low (uW) |
|---|---|---|---|---|---|---|---|
| comparator | 12.47 | 70.9 % | 9.35 | 65.6 % | 27.82 | 70.1 % | 9.32 |
| drivers | 1.25 | 7.1 % | 0.92 | 6.5 % | 5.72 | 14.4 % | 4.15 |
| VREF | 3.13 | 17.8 % | 3.45 | 24.2 % | 2.85 | 7.2 % | |
| bootstrap | 0.64 | 3.7 % | 0.48 | 3.3 % | 1.68 | 4.2 % | 0.55 |
| hold | 0.05 | 0.3 % | 0.03 | 0.2 % | 0.97 | 2.4 % | 0.00 |
| array (shift dummy driver) | 0.04 | 0.2 % | 0.01 | 0.1 % | 0.66 | 1.7 % | 1.08 |
| total | 17.59 | | 14.24 | | 39.70 | | 15.10 |

The same bench with the comparator's schematic (the [[cell]] of altshift_comparator taken out of signoff/altshift.toml on a clone at the same commit) gives 8.47, 6.29 and 21.26 uW for the comparator, so the drawn cell's wiring costs 4.0, 3.1 and 6.6 uW, and 0.36 against 0.19 uW at tt with rst_n low. The conversion bench over all eight frames gives 17.03, 13.66 and 39.18 uW (`signoff run signoff/altshift.toml` at the same commit), within the 25 uW limit at tt.

## Sequencer

The analog figures above leave out the sequencer, which runs in d_cosim. Its power is estimated on the routed netlist of the stock OpenROAD flow (flow/config.mk, the settings of benches/flow.py) with the typical library, sky130_fd_sc_hd__tt_025C_1v80 (25 C, 1.8 V), and the flow's parasitics (6_final.spef). `make sequencer-power` runs these steps and stops at the first that fails:

1. The flow, in build/sequencer_power/flow on FLOW_CORES cores (2 unless set).
2. flow/power.tcl loads the routed design as the timing run does (flow/routed.tcl), writes the netlist's delays at tt as SDF and reports the power with OpenSTA's default activity.
3. flow/tb_power.sv runs the routed netlist in Icarus with those delays and the kit's cell models, and writes a VCD of every net. It is the workload of the converter: one start-up trim against a 2.3 mV offset with a 0.8 mV step, then 256 frames of a coherent full-scale sine (61 cycles) at 16 MHz, with a behavioural comparator and a small-side error of -2.5 LSB. It checks the trim code and every code, and a single error stops the target.
4. flow/power.tcl reads the VCD (read_vcd, every pin annotated) and reports the power over the whole run, 257 us, of which the reset and the trim are 1.4 us.
5. The same bench without delays (the kit's functional models) gives the power without glitches.

flow/power.py prints the figures and writes them to build/sequencer_power/power.txt.

The logic bench tests/rtl/tb_sequencer.sv is not used for the activity. It reads trim the instant cal_done rises, which holds in the RTL, where both change in the same time step. In the routed netlist the trim outputs settle up to a gate delay after cal_done, so that bench reads the code before the last trim bit is cleared and reports 83 failures that belong to the bench (the trim code read 5 ns later is the RTL's). flow/tb_power.sv reads its outputs at the falling edge after each strobe.

### Results

`make sequencer-power` at commit 42b34f5, from an empty build/sequencer_power in 2 min 16 s on two cores (OpenROAD 26Q2, Yosys 0.69, Icarus Verilog; the routed netlist holds 682 cells, 69 of them flip-flops):

| Figure | Power at tt (uW) |
|---|---|
| simulated activity, routed delays | 163.2 |
| of which clock tree (nine clkbuf_16 and seven clock-load cells) | 55.1 |
| of which flip-flops | 49.0 |
| of which logic | 50.7 |
| of which hold buffers (135 dlygate4sd3) | 6.4 |
| of which port buffers | 2.0 |
| simulated activity, no delays | 136.2 |
| OpenSTA default activity, tt | 348.6 |
| flow report (6_finish.rpt, finish report_power), default activity, slow library | 263.0 |
| flow report, default activity, fast library | 391.0 |

The estimate is 163 uW, more than ten times the analog blocks' 13.9 uW. The default activity (0.1 toggles per clock period on every input, propagated through the logic) overstates the logic's share by a factor of about four, and the flow's report gives no typical figure. Glitches add 27 uW to the zero-delay figure. The clock tree and the flip-flops take two thirds, and they change little with the input, because the clock runs on every cycle. The sequencer is not in the specification's power row, which covers the sampling switches, drivers, comparator and VREF. A lighter clock tree, or clock gating of the flip-flops that hold still for most of a frame (the calibration state and the code register), has not been tried.
