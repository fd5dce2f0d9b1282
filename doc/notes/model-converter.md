# Converter model

altshift/model.py models the converter as a network of capacitors between named nodes (top, topl, lnode, one bottom plate per group, and vss). Each step of a frame drives some nodes, joins top and topl while shift is closed, and solves charge conservation on every floating group of nodes. A step returns the charge that each driven node took, so the VREF charge of a frame is the sum over the bottom plates that sit on vref after each step. A floating island with no capacitor to a driven node keeps its voltages, which is the case of the large bottom plates while the small side converts. Voltages are numpy arrays, so one call converts a whole record.

The frame follows rtl/altshift_sequencer.sv step by step.

| Step | Model |
|---|---|
| track | top and topl on vcm with shift closed, MSB bottoms on vin, LSB bottoms and lnode on vss |
| sampling instant | kT/C noise is added to top (joined load with lnode held) and to lnode (its own load with top held) |
| shift opens | top and topl split, every bottom plate unchanged |
| bits 9, 8, 7 | S4, S2, S1 trials on the small side, SX and the LSB side on vss, large bottoms floating, small-side trip |
| shift | B32, B16, B8 take D, the small and LSB sides take D + 64, top and topl joined |
| joined search | eight decisions, moves of 64 to 1, test codes clamped to 0 and 1023, code = test - dout |
| calibration | top reset once (one kT/C draw), trim search from the MSB, each bit kept when two of three decisions give dout = 1 |

dout is 1 when top - vcm exceeds the trip point plus a Gaussian noise draw with the comparator's rms noise. In the joined search of a conversion the trip point is raised by the centring, which the trim search does not see. The trip point of trim code c is trip(0) + S / (1 + k S), where S is the sum of the steps of the bits set in c. The saturation k is needed because the trim capacitance adds to the integration node, so the bit steps do not add. The small side uses the same trip plus the small-side shift, which holds the latch kick on the 220 fF side and the charge of the shift switch as it opens.

## Parameters

Every parameter comes from ngspice runs of the corner's netlists (altshift_bootstrap, altshift_cdac, altshift_comparator). block_parameters in altshift/spice.py holds these runs, and benches/model.py and benches/agree.py both call it.

| Parameter | Source |
|---|---|
| capacitance of every group | AC run at 1 MHz of altshift_cdac with g_rst and lrst low, shift open, and top, topl and lnode each held through 1 mohm on its own sense source (vcm, vcm, vss): the current that each group's bottom sends into the sense of its own top node. Every group keeps its own value, so a miswired unit moves the model's weights and each LSB group carries its own lines |
| strays | the same run: each bottom's current into the senses of the two other nodes (a bottom line's coupling to the other side), and each sense driven in turn for the couplings top to topl and topl to lnode. They stay fixed through the mismatch draws |
| bridge | the same run: lnode's sense driven, current into top's sense, so the drawn bridge with its wiring |
| bottom-plate parasitic | the rest of each bottom's current, to ground and to the other bottom lines |
| top and lnode parasitics | each node's total with its sense driven, less every coupling above |
| topl parasitic | the joined total (shift closed, top and topl driven together) less the split top parasitic and every coupling of top and topl. It takes the change of the shift switch's own capacitance as the switch closes |
| mismatch per unit and bridge | the kit's sw_mm_cmim over the square root of the area Cu / sw_cap_mim_ca, read from the model parameters |
| comparator offset sigma | the threshold mismatch of the input pair (xin_p and xin_n) as the kit's models apply it, read in the same deck (see below) |
| trip points | bisection on inn with top floating at mid-scale, in the deck and with the timing of the offset bench (altshift/offset.py: bootstrap, array and comparator, reltol 1e-5, 0.1 ns steps through each evaluation), at codes 16, 0, 31, 1, 2, 4, 8 with the joined load, and at code 16 with shift opened after the reset, one period before the evaluation as in the frame |
| centring | the joined trip at code 16 with hiz_large falling as at the join, minus the trip at code 16, in the same deck (the rise that altshift_centre gives the joined trip in conversion) |
| integration time | eval rising through VDD/2 to the latch nodes' mean falling through 0.9 VDD, 1 mV input |
| comparator noise | .noise of the comparator with clk low and en high, int_p, int_n, reg_p and reg_n held at vdd by noiseless 10 ohm resistors, input-referred density from 1 kHz to 1 THz integrated through sinc^2(f T) over the integration time T |

The bench stops with a non-zero exit when the model's steps of top differ from the netlist's by more than 0.2 % for any group, when a capacitance comes out negative, or when any ngspice run, measure or parse fails. The netlist's steps come from the same deck with every sense floating, shift closed and open, one bottom at a time. A floating node still reaches its sense through 100 Mohm, which sets its dc level and changes a step by less than 1e-4 at 1 MHz. A coupling down to -1 aF reads as none, because the schematic has none and the solver leaves such values. Transients are noiseless, so the comparator noise is an estimate from .noise and the bench says so.

The mismatch run converts a coherent sine of 4096 points and 1021 cycles, 2 LSB inside each end of the range, in each of 200 draws from one numpy default_rng with seed 1 (mismatch_draws in altshift/model.py). Each draw takes its values from the generator in this order:

1. every unit of the small side, the large side and the LSB side, then the bridge;
2. the comparator's pre-trim offset, which moves every trip point alike, joined and small side;
3. the kT/C of the trim's top reset and the noise of each of the trim's decisions;
4. the kT/C and comparator noise of every sample and decision of the record.

Each draw therefore runs its own noisy trim search on its own offset and then converts. sndr_p5_db is the eleventh lowest SNDR. dnl_max_lsb is the worst |DNL| of that draw from noise-free transition levels (a ramp at LSB/8, then bisection) at the draw's trim code, with the end-point LSB. pre_trim_offset_* describe the trip at the reset code (16) over the 200 draws, and residual_offset_* the trip of the joined search in conversion after each draw's trim, centring included.

The offset's sigma is the threshold mismatch of the input pair, as the kit's models apply it. In the continuous models that signoff loads, the nfet_01v8 subcircuit adds sw_mm_vth0_sky130_fd_pr__nfet_01v8 * mismatch_factor * MC_MM_SWITCH * AGAUSS(0, 1, 1) / sqrt(l w mult) to its threshold shift swx_vth, and multiplies swx_vth by a geometry factor, (0.008 * 8 / l + 0.992) (0.035 * 7 / w + 0.965) (0.001 * 56 / (w l) + 0.999) with w and l in um, to give the device's delvto. sw_mm_vth0_sky130_fd_pr__nfet_01v8 is 3.356 mV um, the same value as sky130_fd_pr__nfet_01v8__vth0_slope in the kit's ngspice parameter set, which no model of that set uses for this device. The array deck reads sw_mm_vth0 and mismatch_factor with .csparam, as it reads sw_mm_cmim. It reads the geometry factor from delvto of a copy of the input device, at the size that the corner's netlist gives xin_p and xin_n, inside a subcircuit that sets the device's own threshold shift to 1 V. The offset is the difference of two such devices, so its sigma is sqrt(2) * 3.356 mV * 1.0572 / sqrt(4 um * 2 um) = 1.774 mV, the same at every corner because the kit gives the mismatch no corner dependence.

The offset bench's 20 Monte-Carlo samples on the transistors (altshift README, Results) give a pre-trim sigma of 3.51, 2.83 and 4.27 mV at tt, ss_cold and ff_hot, about twice the model's. In those samples every device of the comparator mismatches: the regeneration pairs, the kick and neutralisation devices, the integration loads, the tail and the trim varactors as well as the input pair. Their share of the input-referred offset changes from corner to corner, and the model's draw leaves all of it out. It also leaves out any mismatch of the input pair's current factor (the kit varies only the threshold of this device), mismatch of the trim steps, which stay at their nominal values in every draw, and any change of the small-side shift from draw to draw. The residual after the trim depends on the offset mainly through where it falls within a trim step, so the narrower spread of the model changes the residual little while the offset stays inside the trim's reach (11.4 mV up and 14.1 mV down from code 16 in the model's trips at tt). The offset bench remains the record of the residual on the transistors (offset_trimmed).

The VREF charge figure converts the centre of code 512 once on the array with every unit at the mean and an ideal comparator, bit-shift against conventional MSB-first switching on the joined array with the same sampling.

## Results

Runs of `signoff run signoff/altshift.toml` (the model bench at tt, ss_cold and ff_hot) on the final design: the extraction of altshift_cdac with the bridge at 3.11 um, the trim unit at 0.33 um, the centring varactor and the array hold, and the schematic netlists of altshift_bootstrap and altshift_comparator (ngspice-45). Every figure is from the model except the block parameters, which are from the runs named above. Earlier runs with the bridge at 3.20 um and the first trim unit gave a DNL of 0.827, 0.729 and 0.980 LSB (see Failures).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sndr_p5_db | 59.59 | 60.17 | 58.59 |
| sndr_median_db | 59.91 | 60.50 | 58.89 |
| dnl_max_lsb | 0.461 | 0.445 | 0.629 |
| model against netlist steps (%) | 0.021 | 0.017 | 0.013 |
| residual offset mean (mV) | 0.04 | -0.03 | 0.05 |
| residual offset sigma (mV) | 0.206 | 0.078 | 0.102 |
| residual offset worst (mV) | 0.74 | 0.66 | 0.96 |
| centring move (mV) | 0.35 | 0.24 | 0.46 |
| mean unit (fF) | 21.07 | 24.71 | 17.84 |
| unit sigma (%) | 0.145 | 0.141 | 0.148 |
| bridge (fF) | 22.65 | 26.39 | 19.33 |
| beta | 0.395 | 0.337 | 0.467 |
| top, topl, lnode parasitic (fF) | 60.9, 52.7, 15.1 | 61.3, 53.0, 15.1 | 60.1, 52.6, 15.1 |
| sampled top (fF) | 1486 | 1723 | 1274 |
| kT/C (uV rms) | 53 | 43 | 66 |
| comparator noise, estimate (uV rms) | 212 | 165 | 280 |
| integration time (ns) | 9.64 | 12.11 | 8.38 |
| trim step, mean (mV) | 0.82 | 0.63 | 1.03 |
| small-side trip shift (mV) | -3.6 | -1.5 | -5.8 |
| VREF charge, mid-scale (fC) | 1321 | 1478 | 1182 |
| over conventional switching | 0.626 | 0.627 | 0.626 |
| transients | 92 | 91 | 93 |
| ngspice CPU (s) | 119 | 113 | 128 |

The sndr, dnl and residual rows above come from draws without the comparator's offset. The runs of `signoff sim signoff/altshift.toml model --corner CORNER --out build/records/model_CORNER -j 1` with the model code of commit 656bfae (made by `make sweep` at tt and ss_cold and by `make linearity` at ff_hot, see Long records) draw it in every draw and give the figures below. Their block parameters read as in the table above.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset sigma of the input pair, model (mV) | 1.774 | 1.774 | 1.774 |
| pre-trim sigma of the offset bench's 20 samples (mV) | 3.51 | 2.83 | 4.27 |
| pre-trim offset of the 200 draws, mean (mV) | 0.80 | 1.25 | 0.90 |
| pre-trim offset, sigma (mV) | 1.845 | 1.845 | 1.845 |
| pre-trim offset, worst (mV) | 5.47 | 5.92 | 5.57 |
| residual offset mean (mV) | -0.05 | -0.08 | -0.08 |
| residual offset sigma (mV) | 0.262 | 0.221 | 0.357 |
| residual offset worst (mV) | 0.70 | 0.61 | 0.91 |
| sndr_p5_db | 59.47 | 60.08 | 58.54 |
| sndr_median_db | 59.92 | 60.53 | 58.92 |
| dnl_max_lsb | 0.432 | 0.329 | 0.713 |

The pre-trim sigma is the same at every corner, because the draws take the same normal numbers in the same places and the kit's threshold mismatch does not change with the corner. Its mean is the nominal trip at code 16 (pre_offset_mv). model_sndr holds at every corner. model_dnl (stretch) holds at tt and ss_cold and is missed at ff_hot with 0.713 LSB, against 0.629 LSB before the offset was drawn. The 5th-percentile draw at ff_hot is now another draw, and its worst DNL sits at code 511, where B32 meets the rest of the array and where the nominal array has its own worst DNL (Long records, Results).

At tt the extraction gives these group capacitances per unit (fF), each to its own node.

| s1 | s2 | s4 | sx | b8 | b16 | b32 | l1 | l2 | l4 | l8 | ld |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 21.05 | 21.05 | 21.04 | 21.05 | 21.08 | 21.07 | 21.06 | 21.16 | 21.07 | 21.06 | 21.03 | 21.78 |

The largest strays at tt are b_b32 to lnode (0.57 fF), top to topl (0.46 fF), b_b16 to lnode (0.41 fF), lnode to topl (0.36 fF), b_l8 to topl (0.22 fF) and b_s4 to topl (0.19 fF). The bridge reads 2.15 fF above its drawn 21.1 fF, which is the wiring between lnode and top. Beta is now the extracted bottom-plate load, most of it coupling between neighbouring bottom lines (b_b16 to b_b32 alone is 63 fF), and the model counts that coupling as ground.

The same code still reads the schematic of altshift_cdac: the array deck alone on cells/altshift_cdac.spice with the tt header (a script run, not a bench) gives every stray and bottom-plate parasitic as zero and the steps within 0.008 %.

The small-side shift is small_offset_mv minus pre_offset_mv. Nearly all of the CPU time goes into the trip bisections, and the model itself takes about 5 s. The estimated comparator noise is above the 0.25 mV budget at ff_hot, and it is the largest error term after quantisation at every corner (an ideal 10-bit quantiser gives 61.96 dB). With the offset drawn, the residual stays below 1.5 mV in all 200 draws at every corner (worst 0.91 mV at ff_hot).

With the bridge at 3.20 um, model_dnl (at most 0.5 LSB, a stretch row) was missed on the extracted array at all three corners, while model_sndr held. The cause is in the nominal array, not in the draws. Every LSB bottom line also couples straight to top and topl (b_l8 0.27 fF, b_l4 0.11 fF), which adds 1.6 % to 2.6 % to its bridged weight, so the joined LSB side (l1 to l8) is 1.85 % heavier than 15/16 of s1 at tt (1.38 % at ss_cold, 2.40 % at ff_hot). The nominal array with an ideal comparator then gives a DNL of -0.64 LSB at code 511 at tt (-0.51 at ss_cold, -0.78 at ff_hot), B32 being 0.32 LSB light against the rest. Without those line couplings the same array gives 0.29 LSB. These figures come from the model on the parameters read by the tt, ss_cold and ff_hot runs above, with the bridge varied by hand, not from a bench. In the model the nominal DNL at tt is smallest (0.19 LSB) with the bridge about 0.75 fF below the extracted 23.25 fF. The bridge is sized in cells/altshift_cdac.spice and layout/altshift_cdac.tcl, which have not been changed for this. The bridge was then resized to 3.11 um with these couplings counted (doc/notes/cdac-array.md, Bridge), which gave 0.45, 0.37 and 0.56 LSB, and with the final trim unit and centring 0.46, 0.45 and 0.63 LSB (Results). What remains at ff_hot comes from the couplings differing between the groups, which no bridge size removes, and stays listed in signoff/pending (model_dnl_stretch).

## Failures met

| Case | Cause | Fix |
|---|---|---|
| LinAlgError (singular matrix) on the first small-side step | the large bottoms float with topl while shift is open, and without parasitics that island has no capacitor to a driven node | islands with no path to a driven node keep their voltages |
| in the first tt run of the bench, the trip at code 31 was 1.7 mV below the sum of the single-bit steps | each trim bit's capacitance also slows the other bits' effect on the integration node | trip = trip(0) + S / (1 + k S), with k fitted to the trip at code 31 |
| the 2-bit charge fixture differed from the model by up to 0.8 % | 50 ohm switches gave 3 ps current spikes that the integration of the source current did not resolve | 5 kohm switches, 0.02 ns step, gear integration and tight tolerances, after which the fixture agrees within 0.13 % |
| the trip deck raised en on the rising clock edge | an en edge that leads the clock lets the latch start an evaluation that kicks the floating top | en rises 1 ns after the rising edge, as from the sequencer's flip-flop |
| the trip at code 16 at ff_hot read 0.48 mV, against 0.83 mV on the offset bench's deck | the model had its own copy of the trip deck, without the offset bench's reltol and the 0.1 ns step held through each evaluation, and the trip follows the time step there (doc/notes/comparator-failures.md) | the model measures its trip points with the offset bench's deck and timing |
| the bench found no deck when the run folder was given as a relative path | ngspice starts in the run folder and was passed a relative deck path | the run folder is resolved first |
| on the extracted array the bench stopped with "the model's array is 3.90% off the netlist's steps" at tt (LSB groups 0.4 % to 3.9 % off, MSB groups within 0.07 %) | every LSB unit was taken as the MSB side's mean unit, all of lnode's coupling was folded into one bridge to top, and the bottom lines' couplings to the other side's nodes were left out | top, topl and lnode each have a held sense, the model reads every group's own capacitance, the bridge, and every stray coupling from the held runs (see Parameters), and the steps then agree within 0.021 % at tt |
| with the full coupling read, the model's split steps still read 6.9 % and its joined ones 1.1 % below the netlist's at tt | through 1 Tohm, junction leakage pulled the floating top to 0.18 V (split) and 0.26 V (joined) instead of vcm, and the comparator's input capacitance is lower there | the floating senses use 100 Mohm, which holds top within 0.4 mV of vcm at tt and 8.4 mV at ff_hot |
| model_dnl missed on the extracted array at tt, ss_cold and ff_hot (0.83, 0.73 and 0.98 LSB) | the LSB bottom lines' own couplings to top and topl make the joined LSB side 1.4 % to 2.4 % heavy (see Results) | the bridge resized with those couplings counted (3.11 um): 0.46, 0.45 and 0.63 LSB, missed at ff_hot only and listed in signoff/pending |

## Open items

The comparator's offset is drawn from the input pair's threshold mismatch alone (see Parameters), so its spread is about half of the offset bench's. The kick is taken as a fixed trip shift of the first decision after the reset. A kick that builds up over the three small-side decisions is not modelled. The .noise estimate starts at 1 kHz, so flicker noise below that acts as offset and is left out. The array parameters come from the extraction of the drawn array, and the model counts the coupling between bottom lines as ground, which holds for the steps of top but not exactly for the VREF charge. doc/notes/model-agreement.md compares the model with the transistors on the eight test inputs. The VREF charge figure above leaves out the small-side trip shift, which sends inputs within about 4 LSB above code 512 along the costlier path (see that note).
