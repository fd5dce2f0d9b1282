# altshift datasheet

altshift is a single-ended 10-bit, 1 MS/s successive-approximation ADC hard IP for SKY130 (sky130A, 1.8 V devices). It is the housekeeping converter of a power-management chip and reads battery, rail and die-temperature voltages from -40 to 125 C on a 1.6 to 2.0 V supply.

The input is sampled on the bottom plates of a bridged MIM capacitor array whose top plate is reset to vcm. The three MSBs are resolved on a small sub-array of 1, 2 and 4 units and then shifted into the large sub-array of 8, 16 and 32 units through a boosted NMOS switch (bit-shift switching). Eight decisions on the joined array finish the conversion, one of them redundant, so a small-side error of up to 64 LSB in either direction is corrected. After every release of `rst_n` the same sequencer trims the comparator's offset with a 5-bit capacitive trim, and no code is issued before `cal_done`.

Every figure in this datasheet names its source and its run. Extracted means a transistor bench with the extracted capacitor array, the extracted comparator and the schematics of the other cells, schematic means a bench of a cell that is not drawn, without the drawn cells, and model means the Python model with its parameters read from the extracted netlists at that corner. The runs are listed under Results.

## Pins

| Pin | Direction | Description | Load |
|---|---|---|---|
| vdd, vss | supply | 1.6 to 2.0 V, analog core and sequencer | 7.98 uA for the analog blocks at tt and 1.8 V (conv), about 91 uA for the sequencer (estimate, see Power) |
| vref | input | 1.2 V, top of the input range | 2.22 uA at 1 MS/s on average over the eight test inputs at tt (conv), and 3.55, 3.93 and 3.21 pC in the frame of input 509 at tt, ss_cold and ff_hot (agree) |
| vcm | input | 0.9 V, top-plate reset level and comparator reference | the top-plate reset in every frame and one comparator input, current not measured by any bench |
| vin | input | 0 to VREF | the MSB-side bottom plates through seven boosted switches, 1.84, 2.08 and 1.64 pF at tt, ss_cold and ff_hot (64 units of the model's mean unit times 1 + beta_msb of the array bench, switch junctions not counted) |
| clk | input | 16 MHz, 16 cycles a conversion | the routed sequencer's clock port, 21 to 22 fF at tt (7 to 8 fF of clkbuf_16 input and 14 fF of wire, from the flow's parasitics), and the comparator's clock inverter (0.42 and 0.84 um wide, L 0.15 um) |
| rst_n | input | active low, asserted asynchronously, release synchronised to clk | the routed sequencer's port, 6 fF at tt, and four gates of 0.84 / 0.15 um in altshift_hold |
| code[9:0] | output | conversion result, loaded with done and held for the whole next frame | sequencer output buffer, timed for 10 fF |
| done | output | high for one clock cycle when a new code is available | sequencer output buffer, timed for 10 fF |
| cal_done | output | high once the start-up trim has finished, low while rst_n is low | sequencer output buffer, timed for 10 fF |

The outputs change about 1 ns after the rising clock edge at tt (the timed gate-level run of `make sequencer-power`) and are constrained for 5 ns of external delay (flow/constraint.sdc).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply vdd | 1.6 | 1.8 | 2.0 | V |
| junction temperature | -40 | 27 | 125 | C |
| vref | | 1.2 | | V |
| vcm | | 0.9 | | V |
| clock frequency | | 16 | | MHz |
| vin source resistance | | | 1 | kohm |

Only the typical values of vref, vcm and the clock were simulated. The benches drive vref and vcm through 50 ohm with 10 pF from each pin to ground, clk and rst_n through 100 ohm with 0.5 ns edges, and vin through 1 kohm. The three corners are tt (tt devices, 1.8 V, 27 C), ss_cold (ss, 1.6 V, -40 C, high R and C) and ff_hot (ff, 2.0 V, 125 C, low R and C). The block benches were also run once at the five crossings of these ranges (ss_hot, ff_hot_low, ff_cold, ss_cold_low_rc and ff_hot_high_rc, `make crossings`), where every start-up converted both inputs exactly and the worst residue error of the array was 1.57 LSB (with the comparator's schematic), and the drawn comparator's largest trim step was 1.20 mV (ff_hot_high_rc) and its smallest reach 9.16 mV (ss_cold_low_rc, doc/notes/corner-crossings.md).

## Conversion

A conversion takes 16 clock cycles. The comparator evaluates while clk is low and en is high, and the sequencer takes its decision at the next rising edge. The DAC moves at a rising edge and settles for the half cycle while clk is high (31 ns).

| Cycle | Edge | Action |
|---|---|---|
| 0 | rising | rst and lrst rise, the MSB drivers go to high impedance, the LSB drivers go to vss, en falls, shift stays closed |
| 0 | falling | ph rises and the MSB bottom plates track vin |
| 1, 2 | | track |
| 3 | falling | rst and lrst fall with shift closed, which is the sampling instant |
| 4 | falling | shift opens and isolates the large side |
| 5 | rising | ph falls, S4 goes to vref and S2, S1 and SX to vss, en rises |
| 5, 6, 7 | falling | bits 9, 8 and 7 on the small side (S4, S2 and S1 trials) |
| 8 | rising | B32, B16 and B8 take bits 9 to 7, the small and LSB sides take the first joined test code (the segment plus 64), shift closes and hiz_large falls |
| 8 to 15 | falling | joined search of eight decisions, with moves of 64, 32, 16, 8, 4, 2 and 1 |
| next 0 | rising | code is loaded and done is high for one cycle |

The joined search reaches 64 codes below and 191 above the segment's start, test codes are clamped to 0 and 1023, and the result is clamped to 0 and 1023, so an input at either end of the range never wraps. A code leaves the sequencer 12.5 cycles (781 ns) after its sampling instant. Frames follow each other without a gap for as long as rst_n is high.

## Start-up and calibration

While rst_n is low, the sequencer is reset, cal_done is low, no done is issued, and altshift_hold keeps the array's reset and shift switches closed, so the top plates wait at vcm. rst_n must stay low until vdd, vref and vcm have settled. The start-up bench ramps all three from 0 V over 1 us and releases rst_n 1 us later, with the boost capacitors discharged.

| Rising edge after the release of rst_n | Action |
|---|---|
| 1, 2 | the release is synchronised, the hold opens and the boost capacitors of the reset and shift gates recharge |
| 3 | rst rises with the DAC at mid-scale (B32 at vref, every other bottom plate at vss) and shift closed |
| falling edge after 4 | rst falls after 1.5 cycles, which settles the driven array from a discharged top plate |
| 5 | en rises |
| 6 to 20 | trim search from code 16, bits 4 to 0, each bit kept when two of three decisions give dout = 1 |
| 20 | the trim code is final and cal_done rises |
| 21 | the first frame starts |
| 37 | done rises with the first code |

cal_done rose 20 cycles after the release at every corner (conv) and at every crossing (startup), against the specification's 40. A new trim runs after every release of rst_n. The trim is not repeated while the converter runs, so a later change of temperature or supply needs a pulse on rst_n to retrim.

## Trim

The trim switches MOS varactors on one integration node of the comparator, and its trip point rises with the code. The code reaches 15 steps up and 16 down from code 16. The search stops on the highest code whose trip point is still below the top plate's level after its reset, and a varactor on the top plate (altshift_centre) raises the trip point by about half a trim step at the join of every conversion, so the residual offset is centred on zero.

| Figure (extracted, trim) | tt | ss_cold | ff_hot |
|---|---|---|---|
| largest step (mV), at most 1.5 | 0.96 | 0.72 | 1.20 |
| smallest step (mV) | 0.78 | 0.59 | 0.98 |
| reach up from code 16 (mV) | 12.2 | 9.2 | 15.3 |
| reach down from code 16 (mV) | 14.4 | 10.8 | 18.1 |

![Trip point of every trim code at the three corners](img/trim_curve.png)

The trim bench drives the trim code of the extracted comparator from the bench and bisects inp - inn for every code (runs trim_tt, trim_ss_cold and trim_ff_hot).

## Offset

The offset bench draws one mismatch sample per run, loads the extracted comparator with the extracted array, the shift switch and the reset release, and runs the sequencer's trim search. The plot shows each sample's offset before the trim against its absolute value after the trim in conversion, for 20 samples at each corner. The dashed line is the specification's 1.5 mV limit. Every offset here is the comparator's trip referred to the top plate's level after the frame's reset, as the trim sees it, so the search nulls the reset switch's charge injection together with the comparator's own offset. Against vcm at the comparator's own pins the trimmed trip lies lower by that injection, and it exceeds 1.5 mV in some samples at tt and ff_hot.

![Offset before and after the start-up trim, 20 mismatch samples at each corner](img/offset_samples.png)

| Figure (extracted, offset, 20 samples) | tt | ss_cold | ff_hot |
|---|---|---|---|
| pre-trim offset, range (mV) | -6.59 to 3.53 | -4.66 to 4.47 | -8.84 to 3.03 |
| pre-trim offset, sigma (mV), at most 8 | 2.88 | 2.63 | 3.21 |
| pre-trim offset over the reach, mean +/- 3 sigma, within 1 | 0.76 | 0.81 | 0.71 |
| trim code reached | 11 to 23 | 9 to 23 | 13 to 24 |
| residual as the search leaves it (mV) | -0.78 to -0.05 | -0.63 to -0.05 | -1.06 to -0.13 |
| move of the centring varactor (mV) | 0.30 to 0.40 | 0.21 to 0.26 | 0.45 to 0.54 |
| residual in conversion (mV) | -0.42 to 0.30 | -0.37 to 0.20 | -0.62 to 0.36 |
| offset after the trim, worst (mV), referred to the top plate after its reset, at most 1.5 | 0.43 | 0.37 | 0.62 |
| small-side offset at code 16 (mV) | -15.5 to -5.9 | -10.4 to -1.8 | -21.7 to -10.2 |

The plot and the table come from the runs offset_tt, offset_ss_cold and offset_ff_hot, whose samples are those of the sign-off run. The small side's offset is not trimmed, and the joined search's redundancy of 64 LSB (75 mV) absorbs it. On the drawn comparator it lies 4 to 8 mV lower than on its schematic, because the floating top plate takes a kick from the comparator's wiring that the trim bench, whose inp is held through 1 kohm, does not see (see Comparator).

## Results

| Figure | Limit | tt | ss_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|
| worst code error on the eight inputs (LSB) | 2 at tt, 3 at every corner | 0 | 0 | 0 | extracted | signoff |
| cal_done after the release of rst_n (cycles) | 40 | 20 | 20 | 20 | extracted | signoff |
| code error after a supply ramp from discharged boost capacitors (LSB) | 3 | | 0 | | extracted | signoff |
| power at 1 MS/s without the sequencer (uW) | 25 at tt and 1.8 V | 17.03 | 13.66 | 39.18 | extracted | signoff |
| pre-trim offset, sigma of 20 samples (mV) | 8 | 2.62 | 2.23 | 3.05 | extracted | benches |
| pre-trim offset, mean of 20 samples (mV) | | -0.69 | 0.19 | -1.04 | extracted | benches |
| offset after the trim in conversion, worst of 20 samples (mV), referred to the top plate after its reset | 1.5 | 0.50 | 0.37 | 0.61 | extracted | benches |
| pre-trim offset over the trim reach, mean plus 3 sigma | 1 | 0.66 | 0.65 | 0.64 | extracted | benches |
| the same in the comparator's configuration, the other cells from their schematics | 1 | 0.72 | 0.84 | 0.68 | extracted comparator | comparator |
| code-16 trip of the extracted comparator less its schematic's with estimated loads (mV) | 0.3 (project row) | +0.052 | +0.047 | +0.067 | extracted comparator and schematic | trim_match |
| trim reach of the extracted comparator against its schematic's with estimated loads (%) | 2.5 at ss_cold (project row) | -1.64 | -1.78 | -1.42 | extracted comparator and schematic | trim_match |
| code-16 trip with inp floating on the top plate less the held trip (mV) | 0.5 (project row) | +0.03 | +0.41 | -0.28 | extracted comparator | trim_match |
| largest trim step (mV) | 1.5 | 0.96 | 0.72 | 1.20 | extracted comparator | trim_match |
| comparator noise (uV rms), estimate from .noise | | 210 | 165 | 274 | extracted | benches |
| small side's trip less the joined one, nominal devices (mV) | | -3.39 | -0.84 | -6.04 | extracted | benches |
| SNDR of the 5th-percentile mismatch draw (dB) | 55 | 59.51 | 60.12 | 58.58 | model | benches |
| median SNDR of the 200 draws (dB) | | 59.94 | 60.50 | 58.98 | model | benches |
| ENOB of the 5th-percentile draw, (SNDR - 1.76) / 6.02 (bit) | | 9.59 | 9.69 | 9.44 | model | spectrum |
| SFDR of the 5th-percentile draw (dB) | | 71.77 | 74.39 | 71.01 | model | spectrum |
| worst DNL of that draw (LSB) | 0.5 (stretch) | 0.60 | 0.47 | 0.64 | model | benches |
| worst INL of that draw (LSB) | | 0.36 | 0.32 | 0.38 | model | linearity |
| worst DNL of the 200 draws, median and 95th percentile (LSB) | | 0.28, 0.59 | 0.24, 0.47 | 0.41, 0.74 | model | linearity |
| worst INL of the 200 draws, median and 95th percentile (LSB) | | 0.22, 0.36 | 0.23, 0.36 | 0.25, 0.38 | model | linearity |
| pre-trim offset of the 200 draws, sigma and worst (mV), input pair only | | 1.97, 5.43 | 1.97, 5.73 | 1.97, 5.73 | model | signoff |
| residual offset after 200 noisy trim searches, mean, sigma and worst (mV) | | -0.05, 0.296, 0.74 | -0.09, 0.219, 0.58 | -0.09, 0.361, 1.00 | model | benches |
| model against transistors, worst code difference on the eight inputs (LSB) | 2 | 0 | 0 | 0 | extracted and model | benches |
| VREF charge at input 509 over the conventional model's | below 1 (stretch) | 1.779 | 1.767 | 1.793 | extracted and model | benches |
| the same at inputs 511 and 512, either side of VREF/2 | | 1.789, 1.256 | 1.779, 1.248 | 1.801, 1.266 | extracted and model | benches |
| the same at input 515 | | 1.257 | 0.675 | 1.273 | extracted and model | benches |
| model against transistors on 32 inputs, worst code difference (LSB) | | 0 | 0 | | extracted array, comparator schematic, and model | sweep |
| worst residue error of the eight inputs at the end of the frame (LSB) | 3 | 1.22 | 1.16 | 1.26 | extracted array | array |

The specification's limits are locked in signoff/altshift.limits.toml, signoff/altshift_cdac.limits.toml and signoff/altshift_comparator.limits.toml. The power limit holds at the typical corner only, and the other two corners are printed for reference. The comparator noise is an estimate, because ngspice's devices are silent in a transient. The model holds the extracted comparator at the start of evaluation, runs `.noise`, and weights the input-referred density by the integration window. The model carries that noise, kT/C noise, the capacitor mismatch of 200 fixed-seed draws and the measured trim steps into its figures.

| Run | Command | Design |
|---|---|---|
| signoff | `signoff run signoff/altshift.toml` on a clean clone: conversion, start-up, offset, trim, model and agreement benches at each corner, SIGNOFF PASS | final, commit ad68851 |
| benches | `signoff sim signoff/altshift.toml offset model agree power --corner tt,ss_cold,ff_hot --out build/after -j 8` | final, commit 48a1e64 |
| comparator | `signoff sim signoff/altshift_comparator.toml offset --corner CORNER --samples 20` (benches/offset.py with the array, bootstrap and centring varactor from their schematics) | commit f3b0613, the layout of the final design |
| trim_match | `signoff sim signoff/altshift_comparator.toml trim_match --corner tt,ss_cold,ff_hot` (benches/trim_match.py, the drawn comparator against its schematic with cells/altshift_comparator.loads.spice) | final, commit 16ccc14 |
| power | `signoff sim signoff/altshift.toml power --corner tt,ss_cold,ff_hot` within the benches run | final, commit 48a1e64 |
| array | `signoff run signoff/altshift_cdac.toml` | final, commit ad68851 |
| trim_CORNER | `signoff sim signoff/altshift.toml trim --corner CORNER --out build/run_trim_CORNER -j 1` (`make plots`) | final, a clone at commit ad68851 |
| offset_CORNER | `signoff sim signoff/altshift.toml offset --corner CORNER --samples 20 --out build/run_offset_CORNER -j 2` (`make plots`) | final, a clone at commit ad68851 |
| linearity, spectrum | `make linearity` and `make spectrum` (within `make plots`), the model's records in build/records, from the model bench's parameters at each corner | final, a clone at commit ad68851 |
| sweep | `make sweep`, 32 fixed-seed inputs on transistors at tt and ss_cold against the model (design note Long records), with the comparator's schematic of that commit (4/2 um integration load and estimated wire loads); not rerun on the drawn comparator | a clean clone at commit 1456b2c |
| sequencer | `make sequencer-power`, described in the design note Power by block, section Sequencer | final |

The final design is the extracted array with the bridge at 3.11 um, the extracted comparator with its 2.6/2 um integration load and the trim unit at 0.33 um, the centring varactor, the array hold and the 1.5-cycle calibration reset, with ngspice-45. The clone of the plots' runs carried the footnotes of doc/plots.py as committed after it, which name the extracted comparator, and nothing else changed.

## Linearity and noise

The model converts a coherent sine of 4096 points and 1021 cycles in each of 200 capacitor-mismatch draws (seed 1), each draw with its own noisy trim search, kT/C noise and comparator noise on every decision. The 5th-percentile draw is the one with the eleventh lowest SNDR. DNL and INL come from noise-free transition levels with the end-point LSB. The linearity record of a corner holds the transition levels, DNL and INL of one draw and the worst DNL and INL of every draw, and the spectrum record holds the spectrum of the 5th-percentile draw and the SNDR of every draw. The four plots below are drawn from these records (build/records/linearity_CORNER.json and spectrum_CORNER.json), and the run that wrote each record is printed under its plot. The model's comparator offset in each draw comes from the input pair's threshold mismatch alone (1.89 mV sigma for the drawn 2/2 um fingers), about two thirds of the offset bench's sigma, because the latch and the other devices of the comparator are not drawn.

![Transfer, and the transition levels near mid-scale](img/transfer.png)

![DNL and INL at the three corners](img/dnl_inl.png)

![Spectrum of the 5th-percentile draw at tt, 4096 points](img/spectrum.png)

![SNDR of the 200 mismatch draws at the three corners](img/sndr_histogram.png)

The largest spur is the third harmonic at tt and ff_hot and the eleventh at ss_cold. The worst DNL at tt and ff_hot lies at code 511, where B32 takes over from the rest of the array, and the nominal array without any draw already has its worst DNL there (-0.28, -0.16 and -0.42 LSB at tt, ss_cold and ff_hot, with the comparator's schematic, design note Long records). The LSB bottom lines couple straight into top and topl by amounts that differ from group to group (1.6 % to 2.6 % of a group's weight). No bridge size removes that, and it is what leaves the worst DNL at tt and ff_hot (0.54 and 0.68 LSB) above the 0.5 LSB stretch row (design notes Converter model and Long records).

The sweep converted 32 fixed-seed inputs, codes 0 and 1023 among them, on the transistors with the extracted array and the comparator's schematic at tt and ss_cold (commit 1456b2c), and every code equalled both the model's and the ideal code. It has not been rerun on the drawn comparator.

## Capacitor array

altshift_cdac is drawn by layout/altshift_cdac.tcl from the kit's generated 3 x 3 um MIM units. 80 units and the bridge sit on a 9 x 9 grid in common centroid, inside a ring of dummy units, with the shift switch, its half-size dummy and both resets beside the nodes that they switch. The cell is 81.85 x 71.8 um. DRC is clean in the kit's KLayout deck and in Magic's full rules, and LVS matches (`signoff run signoff/altshift_cdac.toml`).

![Layout of altshift_cdac](img/altshift_cdac.png)

The array bench measures the parasitics of the extracted array by charge. beta is the bottom-plate parasitic over the coupling into the top nodes, (Q_bottom - Q_top) / Q_top, of the MSB-side and the LSB-side lines.

| Figure (extracted, array) | tt | ss_cold | ff_hot |
|---|---|---|---|
| beta, MSB side | 0.367 | 0.313 | 0.433 |
| beta, LSB side | 0.504 | 0.430 | 0.595 |
| top to ground (fF) | 12.2 | 12.2 | 12.1 |
| topl to ground (fF) | 52.1 | 52.2 | 52.1 |
| Cp_lsb, lnode to ground and the bottom lines (fF) | 16.3 | 16.3 | 16.3 |
| lnode coupling to top and topl (fF) | 2.47 | 2.47 | 2.43 |
| bridge with its coupling, CB + C(lnode, top and topl) (fF) | 23.0 | 26.8 | 19.7 |
| bridge error against its rule (fF) | -0.05 | -0.19 | +0.03 |
| LSB side weight (units) | 0.998 | 0.993 | 1.001 |
| largest excess bottom-to-top coupling of a group (fF), budget 0.3 | 1.05 (L8) | 1.05 (L8) | 1.05 (L8) |
| model's mean unit (fF) | 21.07 | 24.71 | 17.84 |

The bridge is 3 x 3.11 um, sized from the extraction so that the LSB side, with its lines' direct coupling into top and topl, weighs one unit. The mean unit comes from the model bench (signoff).

## Comparator

altshift_comparator is drawn by layout/altshift_comparator.tcl from the kit's generated nfet_01v8 and pfet_01v8 devices. The input pair is a cross-coupled quad of 2/2 um fingers with a shorted dummy finger at both ends of each row, both centroids on the cell's axis. The load, kick-cancellation, neutralisation, regeneration and precharge devices, the int_p trim bank and the int_n balance bank are mirrored about that axis, and int_p, int_n, reg_p and reg_n are wired mirrored with equal lengths, with clk and the tail on the axis. The cell is 46.7 x 46.7 um. DRC is clean in the kit's KLayout deck and in Magic's full rules, and LVS matches (comparator). The integration load is 2.6/2 um, sized with the extracted integration nodes so that the trim reaches as far at ss_cold as the former schematic did.

![Layout of altshift_comparator](img/altshift_comparator.png)

| Node (extracted, the sum of every capacitor on the net in the extraction of signoff) | int_p | int_n | reg_p | reg_n |
|---|---|---|---|---|
| total capacitance (fF) | 17.26 | 17.39 | 10.67 | 10.66 |

Every converter bench simulates this extraction. The table sets it against the comparator's schematic in the same benches on the extracted array. The drawn figures are those of the final layout (benches and trim_match), and the schematic's, in parentheses, are from commit ad68851 without estimated loads (design note Comparator layout, which gives every figure and run). Each femtofarad on an integration node costs about 1 % of the trim step and reach.

| Figure, extracted (schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| trip at trim code 16 (mV, trim_match) | 0.408 (0.368) | 0.327 (0.265) | 0.658 (0.512) |
| largest trim step (mV, trim_match) | 0.96 (1.20) | 0.72 (0.91) | 1.20 (1.48) |
| reach up and down from code 16 (mV, trim_match) | 12.2, 14.5 (14.8, 18.0) | 9.2, 10.8 (11.3, 13.7) | 15.3, 18.2 (18.3, 22.3) |
| pre-trim offset sigma, 20 samples (mV, benches) | 2.62 (3.43) | 2.23 (2.78) | 3.05 (4.12) |
| pre-trim offset over the reach, mean +/- 3 sigma (benches) | 0.66 (0.66) | 0.65 (0.72) | 0.64 (0.63) |
| offset after the trim, worst of 20 samples (mV, benches) | 0.50 (0.79) | 0.37 (0.59) | 0.61 (0.84) |
| small-side offset, 20 samples (mV, benches) | -9.7 to 2.5 (-10.6 to 2.0) | -5.7 to 5.0 (-7.4 to 3.5) | -13.8 to 0.1 (-13.8 to 1.6) |
| noise estimate (uV rms, benches) | 210 (233) | 165 (181) | 274 (309) |
| comparator power over four frames (uW, power) | 12.26 (8.47) | 9.17 (6.29) | 27.53 (21.26) |

Against its schematic with the estimated loads of cells/altshift_comparator.loads.spice, the drawn comparator trips within 0.07 mV at code 16 and trims 1.4 to 1.8 % less far (trim_match), so both project rows are met. The bare schematic trims about 20 % further, because the generated devices alone put 8 to 10 fF on each integration node. Its locked row, trim_cover, is met at every corner, in the converter's configuration and in the comparator's own.

With inp floating on the top plate, as in a conversion, the trip at code 16 lies +0.03, +0.41 and -0.28 mV from the trip with inp held (trim_match, project row within 0.5 mV). eval reaches the precharge row on metal4 below the input quad and has a free track on each side, which took its coupling into each input from 1.6 to 1.15 fF. Most of what is left is the kick-cancellation devices' own fringe, which those devices were sized to cancel. On the former layout the floating trip lay 0.34 to 1.53 mV below the held one and the small side's trip 8.7 mV below the joined one at tt, against 3.4 mV now (benches).

The extraction gives a device whose drain and source are one net that net's whole diffusion on its source as well as the drain's own share, so the drawn figures of reach, noise and power include that double count (1.7 to 3.0 % of reach, 1.5 to 2.9 % of an evaluation's energy, design note Extraction of devices with drain and source on one net). The comparator draws 3.8 uW more at tt than its schematic, from the capacitance on the nodes that switch in every cycle. Keeping eval apart from pre_b and the tail saved 0.2 to 0.7 uW, and most of what remains on eval is in the devices on it.

## Power

The analog figures come from the power bench, which runs the circuit of the conversion bench with every block on its own supply probe and averages over the first four frames (inputs 3, 250, 509 and 511). The conversion bench averages over all eight inputs, which gives the total of 17.03 uW at tt. The sequencer runs in d_cosim in every transistor bench, so its power is estimated separately on the routed netlist with the typical library and the activity of a timed gate-level run of one trim and 256 conversions of a full-scale sine (design note Power by block, section Sequencer).

| Part at tt, 1.8 V, 1 MS/s | Power (uW) | Source | Run |
|---|---|---|---|
| comparator | 12.26 (71 % of four frames) | extracted | power |
| bottom-plate drivers | 1.26 | extracted | power |
| VREF | 3.13 | extracted | power |
| bootstrap | 0.64 | extracted | power |
| array hold and shift dummy driver | 0.09 | extracted | power |
| analog total over four frames | 17.38 | extracted | power |
| analog total over eight frames | 17.03 | extracted | signoff |
| sequencer, simulated activity | 163.2 | routed netlist, tt library | sequencer |
| sequencer, OpenSTA default activity | 348.6 | routed netlist, tt library | sequencer |
| total, analog over eight frames and sequencer | 180.2 | | |

The comparator's share is 71, 65 and 70 % of the analog power over four frames at tt, ss_cold and ff_hot (12.26, 9.17 and 27.53 uW, power). Its schematic without estimated loads, simulated in the same bench at commit ad68851, draws 8.47, 6.29 and 21.26 uW. The drawn cell's capacitance on the nodes that switch in every cycle costs 3 to 6 uW (design note Comparator layout).

At ff_hot the analog blocks draw 39.4 uW over four frames, 15.1 uW of it with rst_n low, where only the comparator's clock gate switches (power). Most of that is subthreshold leakage at 125 C and 2.0 V in the comparator's trim drivers and the bottom-plate drivers. With rst_n low at tt the analog blocks draw 0.41 uW, 0.36 uW of it in the comparator. The sequencer's power with rst_n low has not been estimated. Its clock tree and flip-flops, two thirds of its power in conversion, are clocked whenever clk runs, so the clock should be stopped while the converter is held in reset.

The Walden figure of merit is FoM = P / (2^ENOB fs), with fs = 1 MS/s and ENOB = 9.590 bit, the model's ENOB of the 5th-percentile draw at tt (spectrum, (59.49 - 1.76) / 6.02). The analog power is the conversion bench's at tt on the extracted array and comparator (signoff), and the sequencer's is the estimate above.

| Power taken | P (uW) | Source | FoM (fJ per conversion step) |
|---|---|---|---|
| analog blocks | 17.03 | extracted, signoff | 22.1 |
| analog blocks and the sequencer's estimate | 180.2 | extracted and routed netlist, signoff and sequencer | 234 |

## Known limitations

altshift_cdac and altshift_comparator are drawn, and the bootstrap, the drivers, the centring varactor and the array hold are simulated from their schematics; only the bootstrap carries an estimated wire load (its sampling gate across the array). The wiring between the cells and the sequencer's placement beside the analog core are not drawn. The comparator noise is an estimate from `.noise`. The sequencer's power is an estimate from a gate-level activity run, not from a transistor simulation.

The items that are not met are listed in signoff/pending, which CI prints.

| Item | State and reason |
|---|---|
| VREF charge (stretch row vref_charge) | Missed at every corner. The frame of input 509 takes 1.779, 1.767 and 1.793 times the conventional model's VREF charge, and the frames either side of VREF/2 take 1.789, 1.779 and 1.801 (input 511) and 1.256, 1.248 and 1.266 (input 512) times (benches). Bit-shift switching costs more than conventional switching for codes 448 to 511. The small side's trip, now 3.4 mV below the joined one at tt (8.7 mV before eval was taken away from the comparator's inputs), still sends input 512 the costlier way at every corner, and input 515 at tt and ff_hot (1.257 and 1.273), while at ss_cold, where it lies 0.8 mV below, input 515 takes the cheaper path (0.675). A wider shift dummy (0.87 um) nulled the shift step at tt but moved that trip further down and raised the model DNL, so the half-size dummy stays (design note Model against transistors). A trip nearer the joined one would help only inputs above mid-scale |
| model DNL (stretch row model_dnl) | 0.60 and 0.64 LSB at tt and ff_hot against 0.5 (0.47 at ss_cold, benches), at code 511; 0.54, 0.36 and 0.68 LSB on the former layout of the comparator, and 0.43, 0.33 and 0.71 LSB with the comparator's schematic. Two bridge resizes brought it from 0.98 to 0.56 LSB, before the trim unit and the centring changed the comparator's trip points and the model drew the comparator's offset, which changed the 5th-percentile draw. The rest comes from the LSB lines' direct coupling into the top plates, which differs from group to group |
| bootstrap oxide margin | The boosted gates exceed VDD across the oxide for under a nanosecond after a rising control edge, by 91.5, 79.4 and 100.5 mV at tt, ss_cold and ff_hot and 107.4 mV at the crossing ff_cold. Three recorded attempts left 42 to 64 mV, and the steady state is within VDD |
| comparator noise budget | 274 uV rms at ff_hot against a 250 uV budget (210 and 165 uV at tt and ss_cold, benches). The model carries it, and the SNDR and trimmed-offset rows are met at ff_hot |
| trim step budget | 1.20 mV at ff_hot against a budget of 1.0 mV (trim_match). The specification's limit of 1.5 mV is met. The 0.33 um trim unit, which the trim reach at ss_cold on the drawn array needs, raised the ff_hot step from 1.02 mV, and the 2.6/2 um integration load that keeps the drawn comparator's reach at ss_cold holds it at 1.20 mV |
| extraction of devices with drain and source on one net | signoff extract flattens the layout before Magic extracts it, and a device whose drain and source are one net then carries that net's whole diffusion on its source besides the drain's own share (one neutralisation device alone: 1.74 against 1.16 um2 drawn). The drawn comparator's reach is 1.7 to 3.0 % shorter and an evaluation's energy 1.5 to 2.9 % higher than with the drawn areas. The drawing is unchanged |
| array coupling budget | The excess bottom-to-top coupling of B32 (-0.51 fF), L4 (-0.41), L8 (-1.05) and LD (+0.62) is over the 0.3 fF budget at tt. The worst ratio error is 0.6 % of L8, about 0.05 LSB |
| stretch rows' wording in the sign-off | `signoff run` prints the converter's rows as met or missed on the schematic, while its benches simulate the extracted array and comparator. The figures are the extracted cells' |
