# altshift datasheet

altshift is a single-ended 10-bit, 1 MS/s successive-approximation ADC hard IP for SKY130 (sky130A, 1.8 V devices). It is the housekeeping converter of a power-management chip and reads battery, rail and die-temperature voltages from -40 to 125 C on a 1.6 to 2.0 V supply.

The input is sampled on the bottom plates of a bridged MIM capacitor array whose top plate is reset to vcm. The three MSBs are resolved on a small sub-array of 1, 2 and 4 units and then shifted into the large sub-array of 8, 16 and 32 units through a boosted NMOS switch (bit-shift switching). Eight decisions on the joined array finish the conversion, one of them redundant, so a small-side error of up to 64 LSB in either direction is corrected. After every release of `rst_n` the same sequencer trims the comparator's offset with a 5-bit capacitive trim, and no code is issued before `cal_done`.

Every figure in this datasheet names its source and its run. Extracted means a transistor bench with the extracted capacitor array and the schematics of the other cells, schematic means a bench of a cell that is not drawn, without the array, and model means the Python model with its parameters read from the extracted netlist at that corner. The runs are listed under Results.

## Pins

| Pin | Direction | Description | Load |
|---|---|---|---|
| vdd, vss | supply | 1.6 to 2.0 V, analog core and sequencer | 6.53 uA for the analog blocks at tt and 1.8 V (conv), about 91 uA for the sequencer (estimate, see Power) |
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

Only the typical values of vref, vcm and the clock were simulated. The benches drive vref and vcm through 50 ohm with 10 pF from each pin to ground, clk and rst_n through 100 ohm with 0.5 ns edges, and vin through 1 kohm. The three corners are tt (tt devices, 1.8 V, 27 C), ss_cold (ss, 1.6 V, -40 C, high R and C) and ff_hot (ff, 2.0 V, 125 C, low R and C). The block benches were also run once at the five crossings of these ranges (ss_hot, ff_hot_low, ff_cold, ss_cold_low_rc and ff_hot_high_rc, `make crossings`), where every start-up converted both inputs exactly and the worst residue error of the array was 1.57 LSB.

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

The trim switches MOS varactors on one integration node of the comparator, and its trip point rises with the code. The code reaches 15 steps up and 16 down from code 16. The search stops on the highest code whose trip point is still below zero, and a varactor on the top plate (altshift_centre) raises the trip point by about half a trim step at the join of every conversion, so the residual offset is centred on zero.

| Figure (schematic, trim) | tt | ss_cold | ff_hot |
|---|---|---|---|
| largest step (mV), at most 1.5 | 0.91 | 0.70 | 1.18 |
| smallest step (mV) | 0.74 | 0.56 | 0.91 |
| reach up from code 16 (mV) | 11.6 | 8.9 | 14.5 |
| reach down from code 16 (mV) | 13.7 | 10.4 | 17.2 |

![Trip point of every trim code at the three corners](img/trim_curve.png)

The trim bench drives the trim code from the bench and bisects inp - inn for every code (runs trim_tt, trim_ss_cold and trim_ff_hot).

## Offset

The offset bench draws one mismatch sample per run, loads the comparator with the extracted array, the shift switch and the reset release, and runs the sequencer's trim search. The plot shows each sample's offset before the trim against its absolute value after the trim in conversion, for 20 samples at each corner. The dashed line is the specification's 1.5 mV limit.

![Offset before and after the start-up trim, 20 mismatch samples at each corner](img/offset_samples.png)

| Figure (extracted, offset, 20 samples) | tt | ss_cold | ff_hot |
|---|---|---|---|
| pre-trim offset, range (mV) | -5.84 to 6.47 | -4.41 to 5.91 | -6.72 to 8.34 |
| pre-trim offset, sigma (mV), at most 8 | 3.51 | 2.83 | 4.27 |
| trim code reached | 8 to 23 | 6 to 23 | 8 to 22 |
| residual as the search leaves it (mV) | -0.79 to -0.01 | -0.62 to -0.06 | -1.01 to -0.03 |
| move of the centring varactor (mV) | 0.30 to 0.40 | 0.21 to 0.26 | 0.45 to 0.54 |
| residual in conversion (mV) | -0.44 to 0.34 | -0.39 to 0.20 | -0.51 to 0.51 |
| offset after the trim, worst (mV), at most 1.5 | 0.44 | 0.39 | 0.51 |
| small-side offset at code 16 (mV) | -10.6 to 2.3 | -7.2 to 3.5 | -13.8 to 2.2 |

The plot and the table come from the runs offset_tt, offset_ss_cold and offset_ff_hot. The small side's offset is not trimmed, and the joined search's redundancy absorbs it.

## Results

| Figure | Limit | tt | ss_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|
| worst code error on the eight inputs (LSB) | 2 at tt, 3 at every corner | 0 | 0 | 0 | extracted | conv |
| cal_done after the release of rst_n (cycles) | 40 | 20 | 20 | 20 | extracted | conv |
| code error after a supply ramp from discharged boost capacitors (LSB) | 3 | | 0 | | extracted | signoff |
| power at 1 MS/s without the sequencer (uW) | 25 at tt and 1.8 V | 14.41 | 11.38 | 35.10 | extracted | conv |
| pre-trim offset, sigma of 20 samples (mV) | 8 | 3.51 | 2.83 | 4.27 | extracted | offset_CORNER |
| offset after the trim in conversion, worst of 20 samples (mV) | 1.5 | 0.44 | 0.39 | 0.51 | extracted | offset_CORNER |
| pre-trim offset over the trim reach, mean plus 3 sigma | 1 | 0.85 | 0.94 | 0.83 | extracted | offset_CORNER |
| largest trim step (mV) | 1.5 | 0.91 | 0.70 | 1.18 | schematic | trim_CORNER |
| comparator noise (uV rms), estimate from .noise | | 212 | 165 | 280 | schematic | signoff |
| SNDR of the 5th-percentile mismatch draw (dB) | 55 | 59.47 | 60.08 | 58.54 | model | signoff |
| median SNDR of the 200 draws (dB) | | 59.92 | 60.53 | 58.92 | model | signoff |
| ENOB of the 5th-percentile draw, (SNDR - 1.76) / 6.02 (bit) | | 9.59 | 9.69 | 9.43 | model | spectrum |
| SFDR of the 5th-percentile draw (dB) | | 72.69 | 75.11 | 70.45 | model | spectrum |
| worst DNL of that draw (LSB) | 0.5 (stretch) | 0.43 | 0.33 | 0.71 | model | signoff |
| worst INL of that draw (LSB) | | 0.30 | 0.38 | 0.36 | model | linearity |
| worst DNL of the 200 draws, median and 95th percentile (LSB) | | 0.28, 0.59 | 0.24, 0.47 | 0.41, 0.74 | model | linearity |
| worst INL of the 200 draws, median and 95th percentile (LSB) | | 0.22, 0.36 | 0.23, 0.36 | 0.25, 0.38 | model | linearity |
| pre-trim offset of the 200 draws, sigma and worst (mV), input pair only | | 1.85, 5.47 | 1.85, 5.92 | 1.85, 5.57 | model | signoff |
| residual offset after 200 noisy trim searches, mean, sigma and worst (mV) | | -0.05, 0.262, 0.70 | -0.08, 0.221, 0.61 | -0.08, 0.357, 0.91 | model | signoff |
| model against transistors, worst code difference on the eight inputs (LSB) | 2 | 0 | 0 | 0 | extracted and model | agree |
| VREF charge at input 509 over the conventional model's | below 1 (stretch) | 1.780 | 1.768 | 1.794 | extracted and model | agree |
| the same at inputs 511 and 512, either side of VREF/2 | | 1.789, 1.256 | 1.780, 1.247 | 1.801, 1.266 | extracted and model | agree |
| the same at input 515 | | 1.257 | 0.674 | 1.273 | extracted and model | agree |
| model against transistors on 32 inputs, worst code difference (LSB) | | 0 | 0 | | extracted and model | sweep |
| worst residue error of the eight inputs at the end of the frame (LSB) | 3 | 1.22 | 1.16 | 1.26 | extracted | array |

The specification's limits are locked in signoff/altshift.limits.toml and signoff/altshift_cdac.limits.toml. The power limit holds at the typical corner only, and the other two corners are printed for reference. The comparator noise is an estimate, because ngspice's devices are silent in a transient. The model holds the comparator at the start of evaluation, runs `.noise`, and weights the input-referred density by the integration window. The model carries that noise, kT/C noise, the capacitor mismatch of 200 fixed-seed draws and the measured trim steps into its figures.

| Run | Command | Design |
|---|---|---|
| conv | `signoff sim signoff/altshift.toml conv --corner CORNER`, the conversion bench within signoff | final, commit b018f4e |
| agree | `signoff sim signoff/altshift.toml agree --corner CORNER`, the agreement bench within signoff | final, commit b018f4e |
| power | `signoff sim signoff/altshift.toml power --corner CORNER --out build/run_power_CORNER -j 1` at tt and ff_hot | final, commit 1456b2c |
| signoff | `signoff run signoff/altshift.toml` (the model, startup and noise rows) | final, commit b018f4e |
| array | `signoff run signoff/altshift_cdac.toml` | final |
| trim_CORNER | `signoff sim signoff/altshift.toml trim --corner CORNER --out build/run_trim_CORNER -j 1` (`make plots`) | final |
| offset_CORNER | `signoff sim signoff/altshift.toml offset --corner CORNER --samples 20 --out build/run_offset_CORNER -j 2` (`make plots`) | final |
| linearity, spectrum | `make linearity` and `make spectrum`, the model's records in build/records, from the model bench's parameters at each corner | final, a clean clone at commit b018f4e |
| sweep | `make sweep`, 32 fixed-seed inputs on transistors at tt and ss_cold against the model (design note Long records) | final, a clean clone at commit 1456b2c |
| sequencer | `make sequencer-power`, described in the design note Power by block, section Sequencer | final |

The final design is the extracted array with the bridge at 3.11 um, the trim unit at 0.33 um, the centring varactor, the array hold and the 1.5-cycle calibration reset, with ngspice-45.

## Linearity and noise

The model converts a coherent sine of 4096 points and 1021 cycles in each of 200 capacitor-mismatch draws (seed 1), each draw with its own noisy trim search, kT/C noise and comparator noise on every decision. The 5th-percentile draw is the one with the eleventh lowest SNDR. DNL and INL come from noise-free transition levels with the end-point LSB. The linearity record of a corner holds the transition levels, DNL and INL of one draw and the worst DNL and INL of every draw, and the spectrum record holds the spectrum of the 5th-percentile draw and the SNDR of every draw. The four plots below are drawn from these records (build/records/linearity_CORNER.json and spectrum_CORNER.json), and the run that wrote each record is printed under its plot. The model's comparator offset in each draw comes from the input pair's threshold mismatch alone (1.77 mV sigma), about half of the offset bench's sigma, because the latch and the other devices of the comparator are not drawn.

![Transfer, and the transition levels near mid-scale](img/transfer.png)

![DNL and INL at the three corners](img/dnl_inl.png)

![Spectrum of the 5th-percentile draw at tt, 4096 points](img/spectrum.png)

![SNDR of the 200 mismatch draws at the three corners](img/sndr_histogram.png)

The largest spur is the third harmonic at every corner. The worst DNL at tt and ff_hot lies at code 511, where B32 takes over from the rest of the array, and the nominal array without any draw already has its worst DNL there (-0.28, -0.16 and -0.42 LSB at tt, ss_cold and ff_hot). The LSB bottom lines couple straight into top and topl by amounts that differ from group to group (1.6 % to 2.6 % of a group's weight). No bridge size removes that, and it is what leaves the worst DNL at ff_hot (0.71 LSB) above the 0.5 LSB stretch row (design notes Converter model and Long records).

The sweep converted 32 fixed-seed inputs, codes 0 and 1023 among them, on the transistors with the extracted array at tt and ss_cold, and every code equalled both the model's and the ideal code.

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

## Power

The analog figures come from the power bench, which runs the circuit of the conversion bench with every block on its own supply probe and averages over the first four frames (inputs 3, 250, 509 and 511). The conversion bench averages over all eight inputs, which gives the total of 14.41 uW at tt. The sequencer runs in d_cosim in every transistor bench, so its power is estimated separately on the routed netlist with the typical library and the activity of a timed gate-level run of one trim and 256 conversions of a full-scale sine (design note Power by block, section Sequencer).

| Part at tt, 1.8 V, 1 MS/s | Power (uW) | Source | Run |
|---|---|---|---|
| comparator | 9.84 | extracted | power |
| bottom-plate drivers | 1.25 | extracted | power |
| VREF | 3.13 | extracted | power |
| bootstrap | 0.64 | extracted | power |
| array hold and shift dummy driver | 0.09 | extracted | power |
| analog total over four frames | 14.95 | extracted | power |
| analog total over eight frames | 14.41 | extracted | signoff |
| sequencer, simulated activity | 163.2 | routed netlist, tt library | sequencer |
| sequencer, OpenSTA default activity | 348.6 | routed netlist, tt library | sequencer |
| total, analog over eight frames and sequencer | 177.6 | | |

At ff_hot the analog blocks draw 35.6 uW over four frames, 14.8 uW of it with rst_n low, where only the comparator's clock gate switches (power). Most of that is subthreshold leakage at 125 C and 2.0 V in the comparator's trim drivers and the bottom-plate drivers. With rst_n low at tt the analog blocks draw 0.24 uW. The sequencer's power with rst_n low has not been estimated. Its clock tree and flip-flops, two thirds of its power in conversion, are clocked whenever clk runs, so the clock should be stopped while the converter is held in reset.

The Walden figure of merit is FoM = P / (2^ENOB fs), with fs = 1 MS/s and ENOB = 9.586 bit, the model's ENOB of the 5th-percentile draw at tt (spectrum, (59.47 - 1.76) / 6.02). The analog power is the conversion bench's at tt on the extracted array (signoff), and the sequencer's is the estimate above.

| Power taken | P (uW) | Source | FoM (fJ per conversion step) |
|---|---|---|---|
| analog blocks | 14.41 | extracted, signoff | 18.7 |
| analog blocks and the sequencer's estimate | 177.6 | extracted and routed netlist, signoff and sequencer | 231 |

## Known limitations

Only altshift_cdac is drawn, and the other cells are simulated from their schematics. The wiring between the cells and the sequencer's placement beside the analog core are not drawn. The comparator noise is an estimate from `.noise`. The sequencer's power is an estimate from a gate-level activity run, not from a transistor simulation.

The items that are not met are listed in signoff/pending, which CI prints.

| Item | State and reason |
|---|---|
| VREF charge (stretch row vref_charge) | Missed at every corner. The frame of input 509 takes 1.780, 1.768 and 1.794 times the conventional model's VREF charge, and the frames either side of VREF/2 take 1.789, 1.780 and 1.801 (input 511) and 1.256, 1.247 and 1.266 (input 512) times (agree). Bit-shift switching costs more than conventional switching for codes 448 to 511. The small side's trip, 4.2 mV below the joined one at tt, sends inputs just above mid-scale the same way, except input 515 at ss_cold (0.674). A wider shift dummy (0.87 um) nulled the shift step at tt but moved that trip further down and raised the model DNL, so the half-size dummy stays (design note Model against transistors). A trip nearer the joined one would help only inputs above mid-scale |
| model DNL (stretch row model_dnl) | 0.71 LSB at ff_hot against 0.5 (0.43 and 0.33 at tt and ss_cold, signoff), at code 511. Two bridge resizes brought it from 0.98 to 0.56 LSB, before the trim unit and the centring changed the comparator's trip points and the model drew the comparator's offset, which changed the 5th-percentile draw. The rest comes from the LSB lines' direct coupling into the top plates, which differs from group to group |
| bootstrap oxide margin | The boosted gates exceed VDD across the oxide for under a nanosecond after a rising control edge, by 91.5, 79.4 and 100.5 mV at tt, ss_cold and ff_hot and 107.4 mV at the crossing ff_cold. Three recorded attempts left 42 to 64 mV, and the steady state is within VDD |
| comparator noise budget | 280 uV rms at ff_hot against a 250 uV budget (212 and 165 uV at tt and ss_cold). The model carries it, and the SNDR and trimmed-offset rows are met at ff_hot |
| trim step budget | 1.18 mV at ff_hot against a budget of 1.0 mV. The specification's limit of 1.5 mV is met. The 0.33 um trim unit, which the trim reach at ss_cold on the drawn array needs, raised the ff_hot step from 1.02 mV |
| array coupling budget | The excess bottom-to-top coupling of B32 (-0.50 fF), L4 (-0.41), L8 (-1.05) and LD (+0.62) is over the 0.3 fF budget at tt. The worst ratio error is 0.6 % of L8, about 0.05 LSB |
| stretch rows' wording in the sign-off | `signoff run` prints the stretch rows model_dnl and vref_charge as missed on the schematic, while the model and agree benches simulate the extracted array. The figures are the extracted array's |
