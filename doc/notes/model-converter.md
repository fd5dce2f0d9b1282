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
| unit Cu, bottom-plate parasitic of every group | AC run at 1 MHz of altshift_cdac with g_rst low, g_shift at VCM + VDD, top held on vcm through 1 mohm: the top current for each MSB group is its capacitance, the rest of the bottom current its parasitic. Each MSB group keeps its own measured capacitance, so a miswired unit moves the model's weights, and every LSB unit takes the MSB side's mean unit |
| bridge, lnode parasitic | the same run for the LSB groups, from the lnode step and the top current, with every LSB unit equal to the MSB unit |
| top and topl parasitics | the top step of every group with top floating (1 Tohm), shift closed and open, with the comparator on top in reset |
| mismatch per unit and bridge | the kit's sw_mm_cmim over the square root of the area Cu / sw_cap_mim_ca, read from the model parameters |
| trip points | bisection on inn with top floating at mid-scale, in the deck and with the timing of the offset bench (altshift/offset.py: bootstrap, array and comparator, reltol 1e-5, 0.1 ns steps through each evaluation), at codes 16, 0, 31, 1, 2, 4, 8 with the joined load, and at code 16 with shift opened after the reset, one period before the evaluation as in the frame |
| centring | the joined trip at code 16 with hiz_large falling as at the join, minus the trip at code 16, in the same deck (the rise that altshift_centre gives the joined trip in conversion) |
| integration time | eval rising through VDD/2 to the latch nodes' mean falling through 0.9 VDD, 1 mV input |
| comparator noise | .noise of the comparator with clk low and en high, int_p, int_n, reg_p and reg_n held at vdd by noiseless 10 ohm resistors, input-referred density from 1 kHz to 1 THz integrated through sinc^2(f T) over the integration time T |

The bench stops with a non-zero exit when the model's steps of top differ from the netlist's by more than 0.2 % for any group, when a capacitance comes out negative, or when any ngspice run, measure or parse fails. Transients are noiseless, so the comparator noise is an estimate from .noise and the bench says so.

The mismatch run converts a coherent sine of 4096 points and 1021 cycles, 2 LSB inside each end of the range, in each of 200 draws (numpy default_rng, seed 1). Every unit of the small, large and LSB sides and the bridge has its own draw. Each draw runs its own noisy trim search and then converts with kT/C and comparator noise on every decision. sndr_p5_db is the eleventh lowest SNDR. dnl_max_lsb is the worst |DNL| of that draw from noise-free transition levels (a ramp at LSB/8, then bisection), with the end-point LSB.

The VREF charge figure converts the centre of code 512 once on the array with every unit at the mean and an ideal comparator, bit-shift against conventional MSB-first switching on the joined array with the same sampling.

## Results

Runs of `signoff sim signoff/altshift.toml model --corner CORNER` at each corner, made before the centring varactor and before the trip deck moved to reltol = 1e-5, with every MSB group at its own measured capacitance (schematic netlists of altshift_bootstrap, altshift_cdac and altshift_comparator, ngspice-45). Every figure is from the model except the block parameters, which are from the schematic runs named above.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sndr_p5_db | 59.94 | 60.51 | 58.99 |
| sndr_median_db | 60.14 | 60.76 | 59.21 |
| dnl_max_lsb | 0.324 | 0.264 | 0.356 |
| residual offset mean (mV) | -0.36 | -0.33 | -0.37 |
| residual offset sigma (mV) | 0.074 | 0.263 | 0.278 |
| residual offset worst (mV) | 1.10 | 0.50 | 1.23 |
| Cu (fF) | 19.84 | 23.48 | 16.61 |
| unit sigma (%) | 0.149 | 0.145 | 0.154 |
| bridge (fF) | 21.45 | 25.33 | 18.00 |
| beta | 0.0339 | 0.0287 | 0.0405 |
| top, topl, lnode parasitic (fF) | 38.0, 12.4, 4.1 | 37.7, 12.8, 4.1 | 39.1, 12.3, 4.1 |
| sampled top (fF) | 1342 | 1579 | 1133 |
| model against netlist steps (%) | 0.003 | 0.006 | 0.021 |
| kT/C (uV rms) | 56 | 45 | 70 |
| comparator noise, estimate (uV rms) | 214 | 167 | 282 |
| integration time (ns) | 9.47 | 11.75 | 8.23 |
| trim step, mean (mV) | 0.75 | 0.57 | 0.91 |
| trip at code 16 (mV) | 0.40 | 0.63 | 0.83 |
| small-side trip shift (mV) | -4.6 | -2.8 | -7.2 |
| VREF charge, mid-scale (fC) | 893 | 1049 | 754 |
| over conventional switching | 0.635 | 0.634 | 0.635 |
| transients | 83 | 82 | 83 |
| ngspice CPU (s) | 81 | 78 | 80 |

The small-side shift is small_offset_mv minus pre_offset_mv. Nearly all of the CPU time goes into the trip bisections, and the model itself takes about 5 s. The estimated comparator noise is above the 0.25 mV budget at ff_hot, and it is the largest error term after quantisation at every corner (an ideal 10-bit quantiser gives 61.96 dB). The residual offset stays below 1.5 mV in all 200 trim searches at every corner.

## Failures met

| Case | Cause | Fix |
|---|---|---|
| LinAlgError (singular matrix) on the first small-side step | the large bottoms float with topl while shift is open, and without parasitics that island has no capacitor to a driven node | islands with no path to a driven node keep their voltages |
| in the first tt run of the bench, the trip at code 31 was 1.7 mV below the sum of the single-bit steps | each trim bit's capacitance also slows the other bits' effect on the integration node | trip = trip(0) + S / (1 + k S), with k fitted to the trip at code 31 |
| the 2-bit charge fixture differed from the model by up to 0.8 % | 50 ohm switches gave 3 ps current spikes that the integration of the source current did not resolve | 5 kohm switches, 0.02 ns step, gear integration and tight tolerances, after which the fixture agrees within 0.13 % |
| the trip deck raised en on the rising clock edge | an en edge that leads the clock lets the latch start an evaluation that kicks the floating top | en rises 1 ns after the rising edge, as from the sequencer's flip-flop |
| the trip at code 16 at ff_hot read 0.48 mV, against 0.83 mV on the offset bench's deck | the model had its own copy of the trip deck, without the offset bench's reltol and the 0.1 ns step held through each evaluation, and the trip follows the time step there (doc/notes/comparator-failures.md) | the model measures its trip points with the offset bench's deck and timing |
| the bench found no deck when the run folder was given as a relative path | ngspice starts in the run folder and was passed a relative deck path | the run folder is resolved first |

## Open items

The comparator's random offset is not drawn, because the model runs at the nominal netlist. The trip points are those of the schematic without mismatch, so the residual offset spread comes from noise alone, and the offset bench covers the mismatch samples. The kick is taken as a fixed trip shift of the first decision after the reset. A kick that builds up over the three small-side decisions is not modelled. The .noise estimate starts at 1 kHz, so flicker noise below that acts as offset and is left out. The array parameters come from the schematic estimates in altshift_cdac until the array is extracted. doc/notes/model-agreement.md compares the model with the transistors on the eight test inputs. The VREF charge figure above leaves out the small-side trip shift, which sends inputs within about 4 LSB above code 512 along the costlier path (see that note).
