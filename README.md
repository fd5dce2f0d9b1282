# altshift

altshift is a 10-bit, 1 MS/s successive-approximation ADC hard IP for SKY130 (sky130A, 1.8 V devices). It is the housekeeping converter of a power-management chip and reads battery, rail and die-temperature voltages from -40 to 125 C on a 1.6 to 2.0 V supply. The input is single-ended, from 0 to VREF (1.2 V), and is sampled on the top plate of a bridged MIM capacitor array that is reset to VCM.

The converter uses bit-shift switching. The three MSBs are resolved on a small sub-array of 1, 2 and 4 units and then shifted into the 8, 16 and 32 unit array through a boosted NMOS shift switch. The joined array finishes the conversion with eight decisions, one of them redundant, so that a small-side error of up to 64 LSB in either direction is corrected. The comparator's offset is trimmed at start-up by the same successive-approximation sequencer, which runs a 5-bit search on a capacitive trim with the DAC at mid-scale. A small varactor on the top plate raises the trimmed trip point by about half a trim step at the join of every conversion, so the residual offset is centred on zero. The array is held at VCM while `rst_n` is low, so the trim starts from a settled top plate. No code is issued before `cal_done`.

```
            vin ──1k──┐
                      │   altshift_bootstrap          altshift_cdac                  altshift_comparator
                      └──► 7 boosted sampling ──► S1 S2 S4 SX ─┬─ top ──────────────► inp
                           switches              B8 B16 B32 ─ shift ─┘   │            inn ◄── vcm
                           boosted rst, shift    L1..L8 LD ── bridge ────┘            dout ──┐
                                                    ▲ 12 x altshift_driver (vref, vss, hiz)   │
                                                    └───────── altshift_sequencer (d_cosim) ◄─┘
                                                               code[9:0] done cal_done
```

## Results

The capacitor array is drawn (layout/altshift_cdac.tcl), and every transistor bench simulates its extraction together with the schematics of the other cells. The Source column says where a figure comes from: extracted (the extracted array in a transistor bench), schematic (a bench of a cell that is not drawn, without the array) or model (the Python model with parameters read from the extracted netlist at that corner). The runs are named below the table. The specification's limits are in `signoff/altshift.limits.toml` and `signoff/altshift_cdac.limits.toml`.

| Figure | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| worst code error on the eight inputs (LSB) | 2 at tt, 3 at every corner | 0 | 0 | 0 | extracted | `conv` |
| cal_done after reset release (cycles) | 40 | 20 | 20 | 20 | extracted | `conv` |
| power at 1 MS/s (uW) | 25 at tt and 1.8 V | 14.41 | 11.38 | 35.10 | extracted | `conv` |
| code error after a supply ramp from discharged boost capacitors (LSB) | 3 | | 0 | | extracted | `startup` |
| worst residue error of the eight inputs at the end of the frame (LSB) | 3 | 1.22 | 1.16 | 1.26 | extracted | `array` |
| beta, MSB side and LSB side | | 0.367, 0.504 | 0.313, 0.430 | 0.433, 0.595 | extracted | `array` |
| top and topl capacitance to ground (fF) | | 12.2, 52.1 | 12.2, 52.2 | 12.1, 52.1 | extracted | `array` |
| Cp_lsb and lnode coupling to top and topl (fF) | | 16.3, 2.47 | 16.3, 2.47 | 16.3, 2.43 | extracted | `array` |
| bridge error against its rule (fF), LSB side weight in units | | -0.05, 0.998 | -0.19, 0.993 | +0.03, 1.001 | extracted | `array` |
| largest excess bottom-to-top coupling of a group (fF) | 0.3 (budget) | 1.05 (L8) | 1.05 (L8) | 1.05 (L8) | extracted | `array` |
| trim step, largest (mV) | 1.5 | 0.91 | 0.70 | 1.18 | schematic | `trim` |
| trim reach up and down from code 16 (mV) | | 11.6, 13.7 | 8.9, 10.4 | 14.5, 17.2 | schematic | `trim` |
| comparator noise, estimate from .noise (uV rms), model parameter | | 212 | 165 | 280 | schematic | `model` |
| pre-trim offset, sigma of 20 samples (mV) | 8 | 3.51 | 2.83 | 4.27 | extracted | `offset` |
| offset after the start-up trim in conversion, worst of 20 samples (mV) | 1.5 | 0.44 | 0.39 | 0.51 | extracted | `offset` |
| pre-trim offset over the reach, mean +/- 3 sigma | +/-1 | 0.85 | 0.94 | 0.83 | extracted | `offset` |
| SNDR of the 5th-percentile mismatch draw (dB) | 55 | 59.47 | 60.08 | 58.54 | model | `model` |
| worst DNL of that draw (LSB) | 0.5 (stretch, missed at ff_hot) | 0.43 | 0.33 | 0.71 | model | `model` |
| residual offset of the 200 draws after their trim searches, worst (mV) | | 0.70 | 0.61 | 0.91 | model | `model` |
| SFDR and ENOB of the 5th-percentile draw (dB, bit) | | 72.69, 9.59 | 75.11, 9.69 | 70.45, 9.43 | model | `make spectrum` |
| worst INL of that draw (LSB) | | 0.30 | 0.38 | 0.36 | model | `make linearity` |
| model against transistors on 32 inputs, worst code difference (LSB) | | 0 | 0 | | extracted and model | `make sweep` |
| model against transistors, worst code difference on the eight inputs (LSB) | 2 | 0 | 0 | 0 | extracted and model | `agree` |
| VREF charge at input 509 over the conventional model's (stretch, missed) | 1 | 1.780 | 1.768 | 1.794 | extracted and model | `agree` |
| the same at inputs 511 and 512, either side of VREF/2 | | 1.789, 1.256 | 1.780, 1.247 | 1.801, 1.266 | extracted and model | `agree` |
| power of the comparator, drivers, bootstrap and VREF over four frames (uW) | | 9.84, 1.25, 0.64, 3.13 | | 23.72, 5.72, 1.68, 2.85 | extracted | `power` |
| the same as shares of the total (%) | | 66, 8, 4, 21 | | 67, 16, 5, 8 | extracted | `power` |

The converter rows come from `signoff run signoff/altshift.toml` at commit b018f4e, with the conversion bench's inputs at the centres of codes 3, 250, 509, 511, 512, 515, 700 and 1020. The rows marked with a make target come from that target on a clean clone (doc/notes/model-records.md): linearity and spectrum at commit b018f4e, and the sweep at commit 1456b2c, whose change touches only the sweep's script. The array rows come from `signoff run signoff/altshift_cdac.toml`, whose one row, array_codes, is the residue error. The per-block power comes from `signoff sim signoff/altshift.toml power --corner CORNER` at commit 1456b2c, over the first four frames of the conversion bench (inputs 3, 250, 509 and 511, doc/notes/power.md). The array hold and the shift dummy's inverter take the remaining 0.6 % at tt and 4.6 % at ff_hot.

The power row is a limit at the typical corner only; the figures at the other two corners are printed for reference. At ff_hot the converter draws about 35 uW, and 14 uW of that is drawn with rst_n low, where nothing switches (schematic array, doc/notes/power.md). It is subthreshold leakage at 125 C and 2.0 V: the comparator's two bit-4 trim drivers leak about 1.3 uA each through their 6.72 um PMOS devices (5.2 uW), and the twelve bottom-plate drivers leak 4.4 uW together. The rest grows with the supply and with the faster devices.

The comparator noise is an estimate, because ngspice's devices are silent in a transient. The model bench holds the comparator at the start of evaluation, runs `.noise`, and weights the input-referred density by the integration window. At ff_hot it is above the comparator's noise budget of 250 uV, and the trim step there is above its 1.0 mV budget. Both are listed in `signoff/pending`; the model carries the estimated noise and the measured steps into its figures.

The sequencer's logic bench, its Icarus reset test and its OpenROAD flow (worst setup and hold slack at the slow and fast corners with a 5 % derate, and zero routing violations) are judged by `signoff run`. The array's DRC (zero errors in the kit's KLayout deck and in Magic's full rules), its LVS match and its extraction are judged by `signoff run signoff/altshift_cdac.toml`. Items that are not met yet are listed with their reasons in `signoff/pending`, which CI prints.

## Use

`make` builds what the conversion needs, the sequencer's Verilator library for d_cosim and the GDS of every drawn cell, and converts the eight test inputs at the typical corner, printing each code. `make test` runs the tests and every sign-off: the array's, the comparator's and the converter's.

```
make
make test
```

`make layout` alone draws the capacitor array and the comparator in Magic and writes build/layout/altshift_cdac.gds and build/layout/altshift_comparator.gds, which the sign-offs extract.

Outside CI, `make crossings` runs the block benches at the five crossings of the operating ranges (doc/notes/corner-crossings.md). `make linearity` and `make spectrum` write the model's DNL, INL and 4096-point spectrum at the three corners, and `make sweep` converts 32 fixed-seed inputs on the transistors at tt and ss_cold against the model (doc/notes/model-records.md). `make layout-png` renders the array's layout to doc/img/altshift_cdac.png. The datasheet gives the pins, the timing, every figure with its source and run, and the power with the figure of merit. `make plots` makes every record and run that its plots are drawn from (the model's linearity and spectrum records, the trim and offset benches at the three corners) and redraws them, and `make sequencer-power` estimates the sequencer's power from the routed netlist.

The project needs `signoff`, the sign-off tool installed on the design machines, as well as ngspice 45, Verilator, Icarus Verilog, Magic, netgen, KLayout, the OpenROAD flow scripts and the sky130A PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/altshift.toml` and `signoff run signoff/altshift_cdac.toml` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; the leaf cells are signed off, `altshift_core` and `altshift` are included by the benches |
| `layout/` | the Magic script that draws altshift_cdac from the kit's generated devices |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks and command benches run by signoff, and the crossing corners |
| `flow/` | the OpenROAD flow configuration and timing script for the sequencer |
| `altshift/` | measurement code used by the benches |
| `tests/` | tests of the measurement code and the sequencer's bench; `tests/faults/` holds planted faults |
| `doc/` | datasheet, design review and design notes |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
