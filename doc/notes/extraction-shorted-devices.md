# Extraction of devices with drain and source on one net

The comparator has three kinds of MOS device whose drain and source are one net: the neutralisation pair (xneu_p, xneu_n, diffusion on int_n and int_p), the kick cancellation pair (xkick_p, xkick_n, on eval) and the 31 varactor units of each trim bank (on sel0 to sel4 and ref0 to ref4). The integration load (on vss) is a fourth. For such a device the extracted netlist counts the net's diffusion 1.5 to 1.8 times, so the junction capacitance that the drawn comparator is simulated with is too large on those nets.

## Single-device case

tests/cases/shorted_device/ holds one neutralisation device as the comparator draws it: the kit's generated nfet_01v8 (w = 2 um, l = 0.15 um, one finger, no guard ring), its two diffusion strips joined in metal1 as net a, the gate on g and a p-tap on vss. shorted_device.tcl draws it with the project's drawing helpers, and the configuration there serves `signoff extract` alone.

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/shorted_device/shorted_device.tcl
signoff extract tests/cases/shorted_device/shorted_device.toml shorted_device
```

The script reports no DRC error in Magic's rules, and the match against shorted_device.spice passes (a schematic width of 3 um was refused, as a check that the match runs).

| Extraction | ad (um2) | as (um2) | Diffusion on a, simulated (um2) |
|---|---|---|---|
| drawn: two strips of 2 x 0.29 um | | | 1.16 |
| `signoff extract` (flattened GDS) | 0.58 | 1.16 | 1.74 |
| Magic, the drawn cell flattened first (`flatten`), then `extract all` and `ext2spice` | 0.58 | 1.16 | 1.74 |
| Magic, the cell as drawn with the device in its generated subcell, `extract all` and `ext2spice` (the script's last step) | 0.58 | 0.58 | 1.16 |

Where the device is extracted in a flat cell, the source takes the whole node's diffusion and the drain keeps its own strip, so the node is counted 1.5 times in one device. With the device in its own subcell each strip is counted once, but `signoff extract` flattens the GDS before it extracts. Perimeters follow the areas (pd 4.58 um, ps 9.16 um against 9.16 um drawn).

## In the comparator

In the flat extraction of the drawn comparator, the first shorted device on a net takes the net's whole diffusion of its own type on its source (Magic keeps n and p diffusion apart), every other terminal on the net keeps its own share, and the other shorted devices on the net get none on their source. Summed over the net's terminals of that type:

| Net | Drawn n diffusion (um2) | Extracted sum (um2) | Device with the whole node |
|---|---|---|---|
| int_p, int_n | 2.755 | 4.93 | xneu_n, xneu_p (as = 2.755) |
| eval | 4.408 | 6.90 | xkick_n (as = 4.408) |
| sel4, ref4 | 4.019 | 7.00 | a bit-4 trim unit |
| sel3, ref3 | 2.071 | 3.59 | a bit-3 trim unit |
| vss | 16.62 | 29.78 | an integration load device |

The figures are those of build/extracted/altshift_comparator.spice from `signoff extract signoff/altshift_comparator.toml altshift_comparator` at commit 22103db.

## Effect on the comparator

The effect was measured once, outside CI, on a copy of that netlist in which the source area and perimeter of the device that holds each such net's whole node were lowered so that the net's terminals sum to its drawn diffusion (int_p as from 2.755 to 0.58 um2, eval from 4.408 to 1.914 um2, sel4 from 4.019 to 1.035 um2). Reach is benches/trim.sp with each netlist, the header of the trim_match run of that corner (build/tm_CORNER at commit 66b5a0a) and signoff's ngspice settings of that run. Noise is the model's estimate (altshift/spice.py: .noise of the comparator at the start of evaluation, integrated over the integration time that TripBench measures in the offset deck, with the array, bootstrap and centring varactor from their schematics). Energy is the supply charge of eight evaluations with decisions alternating (inp held through 1 kohm at vcm +/- 1 mV, trim code 16) times vdd.

| Figure | tt, extracted | tt, drawn area | ss_cold, extracted | ss_cold, drawn area | ff_hot, extracted | ff_hot, drawn area |
|---|---|---|---|---|---|---|
| reach up from code 16 (mV) | 12.18 | 12.49 | 9.16 | 9.42 | 15.29 | 15.55 |
| reach down from code 16 (mV) | 14.38 | 14.76 | 10.80 | 11.13 | 18.06 | 18.50 |
| largest trim step (mV) | 0.958 | 0.980 | 0.717 | 0.739 | 1.198 | 1.264 |
| integration time (ns) | 10.22 | 10.01 | 12.92 | 12.58 | 8.72 | 8.57 |
| noise estimate (uV rms) | 209.8 | 211.5 | 164.9 | 166.4 | 274.1 | 276.4 |
| energy an evaluation (fJ) | 1183 | 1156 | 909 | 884 | 2343 | 2307 |

The extracted column repeats the trim_match figures of the same corner and the model's noise estimate (210, 165 and 274 uV in doc/notes/comparator-layout.md).

The double count shortens the reach by 1.7 to 3.0 % and adds 1.5 to 2.9 % to the energy of an evaluation. It lowers the noise estimate by under 1 %, because the heavier nodes integrate longer. At ss_cold the drawn reach with its drawn area would be 1.2 % (up) and 1.0 % (down) longer than that of the schematic with its estimated loads (9.31 and 11.02 mV in the trim_match run at that corner), where the extraction gives 1.6 % and 2.0 % shorter. Every reach, noise and power figure of the drawn comparator in the project's records includes it. No drawing change follows from it.
