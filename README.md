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

The capacitor array and the comparator are drawn (layout/altshift_cdac.tcl and layout/altshift_comparator.tcl), and every converter bench simulates both extractions together with the schematics of the other cells. The Source column says where a figure comes from: extracted (the extracted array and the extracted comparator in a transistor bench), schematic (a bench of a cell that is not drawn, without the drawn cells) or model (the Python model with parameters read from the extracted netlists at that corner). The runs are named below the table. The specification's limits are in `signoff/altshift.limits.toml`, `signoff/altshift_cdac.limits.toml` and `signoff/altshift_comparator.limits.toml`.

| Figure | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| worst code error on the eight inputs (LSB) | 2 at tt, 3 at every corner | 0 | 0 | 0 | extracted | `conv` |
| cal_done after reset release (cycles) | 40 | 20 | 20 | 20 | extracted | `conv` |
| power at 1 MS/s (uW) | 25 at tt and 1.8 V | 17.03 | 13.66 | 39.18 | extracted | `conv` |
| code error after a supply ramp from discharged boost capacitors (LSB) | 3 | | 0 | | extracted | `startup` |
| worst residue error of the eight inputs at the end of the frame (LSB) | 3 | 1.22 | 1.16 | 1.26 | extracted array | `array` |
| beta, MSB side and LSB side | | 0.367, 0.504 | 0.313, 0.430 | 0.433, 0.595 | extracted array | `array` |
| top and topl capacitance to ground (fF) | | 12.2, 52.1 | 12.2, 52.2 | 12.1, 52.1 | extracted array | `array` |
| Cp_lsb and lnode coupling to top and topl (fF) | | 16.3, 2.47 | 16.3, 2.47 | 16.3, 2.43 | extracted array | `array` |
| bridge error against its rule (fF), LSB side weight in units | | -0.05, 0.998 | -0.19, 0.993 | +0.03, 1.001 | extracted array | `array` |
| largest excess bottom-to-top coupling of a group (fF) | 0.3 (budget) | 1.05 (L8) | 1.05 (L8) | 1.05 (L8) | extracted array | `array` |
| trim step, largest (mV) | 1.5 | 0.96 | 0.72 | 1.20 | extracted comparator | `trim_match` |
| trim reach up and down from code 16 (mV) | | 12.2, 14.5 | 9.2, 10.8 | 15.3, 18.2 | extracted comparator | `trim_match` |
| comparator noise, estimate from .noise (uV rms), model parameter | | 210 | 165 | 274 | extracted | `model` |
| small side's trip less the joined one, nominal devices (mV) | | -3.39 | -0.84 | -6.04 | extracted | `model` |
| pre-trim offset, sigma of 20 samples (mV) | 8 | 2.62 | 2.23 | 3.05 | extracted | `offset` |
| pre-trim offset, mean of 20 samples (mV) | | -0.69 | 0.19 | -1.04 | extracted | `offset` |
| offset after the start-up trim in conversion, worst of 20 samples (mV), referred to the top plate after its reset | 1.5 | 0.50 | 0.37 | 0.61 | extracted | `offset` |
| pre-trim offset over the reach, mean +/- 3 sigma | +/-1 | 0.66 | 0.65 | 0.64 | extracted | `offset` |
| the same in the comparator's configuration (array, bootstrap and centring from their schematics) | +/-1 | 0.72 | 0.84 | 0.68 | extracted comparator | `offset` |
| code-16 trip of the extracted comparator less its schematic's with estimated loads (mV) | 0.3 (project row) | +0.052 | +0.047 | +0.067 | extracted comparator and schematic | `trim_match` |
| trim reach of the extracted comparator against its schematic's with estimated loads (%) | 2.5 at ss_cold (project row) | -1.64 | -1.78 | -1.42 | extracted comparator and schematic | `trim_match` |
| code-16 trip with inp floating on the top plate less the held trip (mV) | 0.5 (project row) | +0.03 | +0.41 | -0.28 | extracted comparator | `trim_match` |
| SNDR of the 5th-percentile mismatch draw (dB) | 55 | 59.51 | 60.12 | 58.58 | model | `model` |
| worst DNL of that draw (LSB) | 0.5 (stretch, missed at tt and ff_hot) | 0.60 | 0.47 | 0.64 | model | `model` |
| residual offset of the 200 draws after their trim searches, worst (mV) | | 0.74 | 0.58 | 1.00 | model | `model` |
| SFDR and ENOB of the 5th-percentile draw (dB, bit) | | 71.77, 9.59 | 74.39, 9.69 | 71.01, 9.44 | model | `make spectrum` |
| worst INL of that draw (LSB) | | 0.36 | 0.32 | 0.38 | model | `make linearity` |
| model against transistors on 32 inputs, worst code difference (LSB) | | 0 | 0 | | extracted array, comparator schematic, and model | `make sweep` |
| model against transistors, worst code difference on the eight inputs (LSB) | 2 | 0 | 0 | 0 | extracted and model | `agree` |
| VREF charge at input 509 over the conventional model's (stretch, missed) | 1 | 1.779 | 1.767 | 1.793 | extracted and model | `agree` |
| the same at inputs 511 and 512, either side of VREF/2 | | 1.789, 1.256 | 1.779, 1.248 | 1.801, 1.266 | extracted and model | `agree` |
| the same at input 515 | | 1.257 | 0.675 | 1.273 | extracted and model | `agree` |
| power of the comparator, drivers, bootstrap and VREF over four frames (uW) | | 12.26, 1.26, 0.64, 3.13 | 9.17, 0.92, 0.48, 3.45 | 27.53, 5.74, 1.69, 2.85 | extracted | `power` |
| the same as shares of the total (%) | | 71, 7, 4, 18 | 65, 7, 3, 25 | 70, 15, 4, 7 | extracted | `power` |

The conversion, start-up and array rows come from `signoff run signoff/altshift.toml` and `signoff run signoff/altshift_cdac.toml` on a clean clone at commit ad68851, with the conversion bench's inputs at the centres of codes 3, 250, 509, 511, 512, 515, 700 and 1020; it ends in SIGNOFF PASS. The offset, model, agree and power rows come from `signoff sim signoff/altshift.toml offset model agree power --corner tt,ss_cold,ff_hot` at commit 48a1e64, after the comparator's eval wiring was taken away from its inputs and from pre_b, with 20 offset samples a corner. The per-block power is over the first four frames of the conversion bench (inputs 3, 250, 509 and 511, doc/notes/power.md), and its supply charge is integrated by the simulator since that commit, which reads 0.2 to 0.7 % more than the former mean of the branch current (doc/notes/ci-time.md). The trim_match rows come from `signoff sim signoff/altshift_comparator.toml trim_match --corner tt,ss_cold,ff_hot` at commit 16ccc14, and the row of the comparator's configuration from its offset bench at commit f3b0613 (doc/notes/comparator-layout.md). The rows marked with a make target come from that target: linearity and spectrum from `make plots` on a clone at commit ad68851 (doc/notes/model-records.md, Records on the drawn comparator), and the sweep from a clean clone at commit 1456b2c, with the comparator's schematic of that commit, not rerun since. The array hold and the shift dummy's inverter take the remaining 0.5 % at tt and 4.1 % at ff_hot. doc/notes/comparator-layout.md sets every comparator figure against the comparator's schematic in the same benches.

The power row is a limit at the typical corner only; the figures at the other two corners are printed for reference. At ff_hot the converter draws about 39 uW, and 15 uW of that is drawn with rst_n low, where nothing switches but the comparator's clock gate (power). It is subthreshold leakage at 125 C and 2.0 V: the comparator's two bit-4 trim drivers leak about 1.3 uA each through their 6.72 um PMOS devices (5.2 uW, schematic array, doc/notes/power.md), and the twelve bottom-plate drivers leak 4.2 uW together. The rest grows with the supply and with the faster devices. The drawn comparator draws 3 to 6 uW more than its schematic, from the wiring and the devices' own capacitance on the nodes that switch in every cycle.

The comparator noise is an estimate, because ngspice's devices are silent in a transient. The model bench holds the comparator at the start of evaluation, runs `.noise`, and weights the input-referred density by the integration window. At ff_hot it is above the comparator's noise budget of 250 uV, and the trim step there is above its 1.0 mV budget. Both are listed in `signoff/pending`; the model carries the estimated noise and the measured steps into its figures.

The sequencer's logic bench, its Icarus reset test and its OpenROAD flow (worst setup and hold slack at the slow and fast corners with a 5 % derate, and zero routing violations) are judged by `signoff run`. Each drawn cell's DRC (zero errors in the kit's KLayout deck and in Magic's full rules), its LVS match and its extraction are judged by its own configuration, `signoff run signoff/altshift_cdac.toml` and `signoff run signoff/altshift_comparator.toml`. Items that are not met yet are listed with their reasons in `signoff/pending`, which CI prints.

## Use

`make` builds what the conversion needs, the sequencer's Verilator library for d_cosim and the GDS of every drawn cell, and converts the eight test inputs at the typical corner, printing each code. `make test` runs the tests and every sign-off: the array's, the comparator's and the converter's. On a clean clone with an empty HOME, `make` took 8 min 43 s at commit ad68851, most of it the conversion bench.

```
make
make test
```

`make layout` alone draws the capacitor array and the comparator in Magic and writes build/layout/altshift_cdac.gds and build/layout/altshift_comparator.gds, which the sign-offs extract.

Outside CI, `make crossings` runs the block benches at the five crossings of the operating ranges (doc/notes/corner-crossings.md). `make linearity` and `make spectrum` write the model's DNL, INL and 4096-point spectrum at the three corners, and `make sweep` converts 32 fixed-seed inputs on the transistors at tt and ss_cold against the model (doc/notes/model-records.md). `make layout-png` renders each drawn cell's layout to doc/img/altshift_cdac.png and doc/img/altshift_comparator.png. The datasheet gives the pins, the timing, every figure with its source and run, and the power with the figure of merit. `make plots` makes every record and run that its plots are drawn from (the model's linearity and spectrum records, the trim and offset benches at the three corners) and redraws them, and `make sequencer-power` estimates the sequencer's power from the routed netlist. The plots need matplotlib and Pillow, which CI does not install (`python3 -m pip install -r doc/requirements.txt`).

The project needs `signoff`, the sign-off tool installed on the design machines, as well as ngspice 45, Verilator, Icarus Verilog, Magic, netgen, KLayout, the OpenROAD flow scripts and the sky130A PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/altshift.toml`, `signoff run signoff/altshift_cdac.toml` and `signoff run signoff/altshift_comparator.toml` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; the leaf cells are signed off, `altshift_core` and `altshift` are included by the benches |
| `layout/` | one Magic script per drawn cell (altshift_cdac, altshift_comparator), placing the kit's generated devices, and draw.tcl, the drawing helpers that both source |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks and command benches run by signoff, and the crossing corners |
| `flow/` | the OpenROAD flow configuration and timing script for the sequencer |
| `altshift/` | measurement code used by the benches |
| `tests/` | tests of the measurement code and the sequencer's bench; `tests/faults/` holds planted faults |
| `doc/` | datasheet, design review and design notes |
| `signoff/` | the three sign-off configurations (converter, array, comparator), the locked limits and the pending list |
