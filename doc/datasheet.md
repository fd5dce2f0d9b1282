# altshift datasheet

altshift is a single-ended 10-bit, 1 MS/s successive-approximation ADC for SKY130 (sky130A, 1.8 V devices). The input is sampled on the bottom plates of a bridged MIM capacitor array whose top plate is reset to VCM. The three MSBs are resolved on a small sub-array of 1, 2 and 4 units and shifted into the large sub-array of 8, 16 and 32 units (bit-shift switching). Eight decisions on the joined array finish the conversion with 64 LSB of redundancy. At start-up the same sequencer trims the comparator's offset with a 5-bit capacitive trim, and no code is issued before `cal_done`.

The capacitor array is drawn, and the transistor figures come from simulations of its extraction with the schematics of the other cells. Model figures use parameters read from the extracted netlist. The results table in the README gives every figure with its limit, its source and the bench that made it.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.6 to 2.0 V, analog core and logic |
| vref | input | 1.2 V reference, top of the input range |
| vcm | input | 0.9 V, top-plate reset level and comparator reference |
| vin | input | 0 to VREF |
| clk | input | 16 MHz, 16 cycles a conversion |
| rst_n | input | active low, asserted asynchronously, release synchronised to clk |
| code[9:0] | output | conversion result, valid while done is high |
| done | output | high for one clock cycle when a new code is available |
| cal_done | output | high once the start-up trim has finished, low during reset |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply vdd | 1.6 | 1.8 | 2.0 | V |
| junction temperature | -40 | 27 | 125 | C |
| vref | | 1.2 | | V |
| vcm | | 0.9 | | V |
| clock frequency | | 16 | | MHz |
| vin source resistance | | | 1 | kohm |

The benches drive vref and vcm through 50 ohm with 10 pF from each pin to ground, clk and rst_n through 100 ohm with 0.5 ns edges, and vin through 1 kohm. The sampled load on vin is the MSB side of the array, about 1.3 pF.

## Operation

While rst_n is low the array's reset and shift switches are held closed, so the top plates wait at vcm. After rst_n is released, two flip-flops synchronise the release, and during those two cycles the switches are open and the boost capacitors of the reset and shift gates recharge, even after a supply ramp from 0 V. The sequencer then resets the top plate with the DAC at mid-scale for 1.5 cycles, long enough to settle the driven array from a discharged top plate, releases the reset and runs a 5-bit search on the trim code from 16, each bit decided by a majority of three comparisons. cal_done rises 20 clock cycles after the release, and conversions start on the next cycle.

A conversion takes 16 cycles. The input is tracked from the falling edge of cycle 0 and sampled when the top-plate reset opens on the falling edge of cycle 3. Cycles 5 to 7 resolve bits 9 to 7 on the small side, the large side takes them at the rising edge of cycle 8, and cycles 8 to 15 run the joined search. code is loaded with done at the rising edge of the next cycle 0. The result is clamped to 0 and 1023, so an input at either end of the range never wraps.

## Trim

The trim switches MOS varactors on one integration node of the comparator. Its trip point rises with the code, by 0.70 to 1.18 mV a step from ss_cold to ff_hot, and the code reaches 15 steps up and 16 down from code 16.

![Trip point of every trim code at the three corners](img/trim_curve.png)

The curve comes from the `trim` bench (`make plots`), which drives the trim code from the bench and bisects inp - inn for each code. The plotted curves were made with the first trim unit of 0.42 / 0.3 um, before it was lengthened to 0.33 um, which widens every step by about 10 %. The figures in this text and in the README are from the present unit.

## Offset

The `offset` bench draws one mismatch sample per run, loads the comparator with the real array, shift switch and reset release, and runs the sequencer's trim search. The plot shows the offset of each sample before the trim against its absolute value after the trim in conversion, for 20 samples at each corner. A varactor on the top plate raises the trip point by about half a trim step at the join of every conversion, so the residual lies within about half a step of zero (0.37, 0.28 and 0.54 mV at worst at tt, ss_cold and ff_hot). The specification's limit after the trim is 1.5 mV (dashed).

![Offset before and after the start-up trim, 20 mismatch samples at each corner](img/offset_samples.png)

The plotted samples were run with the schematic array and the 0.3 um trim unit, before the array was drawn. The README gives the offset figures on the extracted array.

## Capacitor array

altshift_cdac is drawn by layout/altshift_cdac.tcl from the kit's generated 3 x 3 um MIM units: 80 units and the bridge on a 9 x 9 grid in common centroid, inside a ring of dummy units, with the shift switch, its half-size dummy and both resets beside the nodes they switch. The cell is 81.85 x 71.8 um. DRC is clean and LVS matches (`signoff run signoff/altshift_cdac.toml`).

![Layout of altshift_cdac](img/altshift_cdac.png)

The array bench measures the parasitics of the extracted array by charge (`signoff run signoff/altshift_cdac.toml`, benches/array.sp). beta is the bottom-plate parasitic over the coupling into the top nodes, (Q_bottom - Q_top) / Q_top.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| beta, MSB side | 0.367 | 0.313 | 0.433 |
| beta, LSB side | 0.504 | 0.430 | 0.595 |
| top to ground (fF) | 12.2 | 12.2 | 12.1 |
| topl to ground (fF) | 52.1 | 52.2 | 52.1 |
| Cp_lsb (fF) | 16.3 | 16.3 | 16.3 |
| lnode coupling to top and topl (fF) | 2.47 | 2.47 | 2.43 |
| bridge with its coupling, CB + C(lnode, top and topl) (fF) | 23.0 | 26.8 | 19.7 |
| worst residue error of the eight inputs (LSB), array_codes, at most 3 | 1.22 | 1.16 | 1.26 |

The bridge is 3 x 3.11 um, sized from the extraction so that the LSB side, with its lines' direct coupling into top and topl, weighs one unit (doc/notes/cdac-array.md).

## Known limitations

The comparator noise is an estimate from `.noise`, because ngspice's devices are silent in a transient. Only altshift_cdac is drawn; the other cells are simulated from their schematics. The open items are listed with their reasons in `signoff/pending`:

| Item | State |
|---|---|
| VREF charge of the bit-shift frame at input 509 | 1.77 to 1.79 times the conventional frame's (stretch row vref_charge) |
| model DNL | 0.63 LSB at ff_hot against the 0.5 LSB stretch row, from the LSB lines' direct coupling into the top plate |
| bootstrap oxide margin | the boosted gates exceed VDD across the oxide for under a nanosecond after a rising control edge, by up to 107 mV at ff_cold |
| comparator noise | 280 uV rms at ff_hot against a 250 uV budget |
| trim step | 1.18 mV at ff_hot against a 1.0 mV budget (the limit is 1.5 mV) |
| array coupling | four groups' excess bottom-to-top coupling over the 0.3 fF budget, up to 1.05 fF (L8) |
