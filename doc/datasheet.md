# altshift datasheet

altshift is a single-ended 10-bit, 1 MS/s successive-approximation ADC for SKY130 (sky130A, 1.8 V devices). The input is sampled on the bottom plates of a bridged MIM capacitor array whose top plate is reset to VCM. The three MSBs are resolved on a small sub-array of 1, 2 and 4 units and shifted into the large sub-array of 8, 16 and 32 units (bit-shift switching). Eight decisions on the joined array finish the conversion with 64 LSB of redundancy. At start-up the same sequencer trims the comparator's offset with a 5-bit capacitive trim, and no code is issued before `cal_done`.

All figures are from schematic simulations, or from the model where marked. The results table in the README gives every figure with its limit and the bench that made it.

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

While rst_n is low the array's reset and shift switches are held closed, so the top plates wait at vcm. After rst_n is released, two flip-flops synchronise the release, and during those two cycles the switches are open and the boost capacitors of the reset and shift gates recharge, even after a supply ramp from 0 V. The sequencer then resets the top plate with the DAC at mid-scale, releases the reset as in a conversion and runs a 5-bit search on the trim code from 16, each bit decided by a majority of three comparisons. cal_done rises 19 clock cycles after the release, and conversions start on the next cycle.

A conversion takes 16 cycles. The input is tracked from the falling edge of cycle 0 and sampled when the top-plate reset opens on the falling edge of cycle 3. Cycles 5 to 7 resolve bits 9 to 7 on the small side, the large side takes them at the rising edge of cycle 8, and cycles 8 to 15 run the joined search. code is loaded with done at the rising edge of the next cycle 0. The result is clamped to 0 and 1023, so an input at either end of the range never wraps.

## Trim

The trim switches MOS varactors on one integration node of the comparator. Its trip point rises with the code, by 0.63 to 1.02 mV a step from ss_cold to ff_hot, and the code reaches 15 steps up and 16 down from code 16.

![Trip point of every trim code at the three corners](img/trim_curve.png)

The curve comes from the `trim` bench (`make plots`), which drives the trim code from the bench and bisects inp - inn for each code.

## Offset

The `offset` bench draws one mismatch sample per run, loads the comparator with the real array, shift switch and reset release, and runs the sequencer's trim search. The plot shows the offset of each sample before the trim against its absolute value after the trim in conversion, for 20 samples at each corner. A varactor on the top plate raises the trip point by about half a trim step at the join of every conversion, so the residual lies within about half a step of zero (0.37, 0.28 and 0.54 mV at worst at tt, ss_cold and ff_hot). The specification's limit after the trim is 1.5 mV (dashed).

![Offset before and after the start-up trim, 20 mismatch samples at each corner](img/offset_samples.png)

## Known limitations

The capacitor array is not drawn yet, so every figure comes from the schematic with estimated wire loads. The comparator noise is an estimate from `.noise`, because ngspice's devices are silent in a transient. Open items are listed with their reasons in `signoff/pending`.
