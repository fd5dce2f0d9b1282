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

Every figure below comes from the schematic (the capacitor array is not drawn yet) or, where marked, from the model with parameters from schematic block simulations. Each row names its bench, and each figure was made by `signoff sim signoff/altshift.toml BENCH --corner CORNER`, with `--samples 20` for the offset rows. The specification's limits are in `signoff/altshift.limits.toml`.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| worst code error on the eight inputs (LSB) | 2 at tt, 3 at every corner | 0 | 0 | 0 | `conv` |
| cal_done after reset release (cycles) | 40 | 19 | 19 | 19 | `conv` |
| power at 1 MS/s (uW) | 25 at tt and 1.8 V | 13.03 | 10.06 | 33.48 | `conv` |
| power of the comparator, drivers, bootstrap and VREF over four frames (uW) | | 9.80, 1.18, 0.63, 1.66 | | 23.52, 5.72, 1.67, 1.44 | `power` |
| code error after a supply ramp from discharged boost capacitors (LSB) | 3 | | 0 | | `startup` |
| trim step, largest (mV) | 1.5 | 0.83 | 0.63 | 1.02 | `trim` |
| trim reach up and down from code 16 (mV) | | 10.6, 12.5 | 8.2, 9.5 | 13.3, 15.5 | `trim` |
| comparator noise, estimate from .noise (uV rms), model parameter | | 214 | 167 | 282 | `model` |
| pre-trim offset, sigma of 20 samples (mV) | 8 | 2.97 | 2.66 | 3.47 | `offset` |
| offset after the start-up trim in conversion, worst of 20 samples (mV) | 1.5 | 0.37 | 0.28 | 0.54 | `offset` |
| centring move of the trimmed trip at the join, range of 20 samples (mV) | | 0.35 to 0.40 | 0.26 to 0.30 | 0.49 to 0.59 | `offset` |
| pre-trim offset over the reach, mean +/- 3 sigma | +/-1 | 0.76 | 0.94 | 0.70 | `offset` |
| SNDR of the 5th-percentile mismatch draw (dB), model | 55 | 59.94 | 60.51 | 58.99 | `model` |
| worst DNL of that draw (LSB), model | 0.5 (stretch) | 0.32 | 0.26 | 0.36 | `model` |
| model against transistors, worst code difference on the eight inputs (LSB) | 2 | 0 | 1 | 0 | `agree` |
| VREF charge at input 509 over the conventional model's (stretch, missed) | 1 | 1.857 | 1.832 | 1.886 | `agree` |

The power row is a limit at the typical corner only; the figures at the other two corners are printed for reference. The per-block power comes from benches/power.py over the first four frames of the conversion bench (doc/notes/power.md). At ff_hot 14.4 uW of the total is drawn with rst_n low, mostly leakage of the comparator's bit-4 trim drivers and of the bottom-plate drivers. The model, noise and agree rows were made before the centring varactor and the array hold, and the offset rows with the offset bench's trip deck at reltol = 1e-5. The comparator noise is an estimate, because ngspice's devices are silent in a transient. The model bench holds the comparator at the start of evaluation, runs `.noise`, and weights the input-referred density by the integration window. At ff_hot it is above the comparator's noise budget of 250 uV, and the trim step there is above its 1.0 mV budget. Both are listed in `signoff/pending`; the model carries the estimated noise and the measured steps into its figures.

The sequencer's logic bench, its Icarus reset test and its OpenROAD flow (worst setup and hold slack at the slow and fast corners with a 5 % derate, and zero routing violations) are judged by `signoff run`. Items that are not met yet, or not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Use

`make` builds the sequencer's Verilator library for d_cosim and converts the eight test inputs at the typical corner, printing each code. `make test` runs the tests and the whole sign-off.

```
make
make test
```

The project needs `signoff`, the sign-off tool installed on the design machines, as well as ngspice 45, Verilator, Icarus Verilog, the OpenROAD flow scripts and the sky130A PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/altshift.toml` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; the leaf cells are signed off, `altshift_core` and `altshift` are included by the benches |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks and command benches run by signoff |
| `flow/` | the OpenROAD flow configuration and timing script for the sequencer |
| `altshift/` | measurement code used by the benches |
| `tests/` | tests of the measurement code and the sequencer's bench; `tests/faults/` holds planted faults |
| `doc/` | design review and design notes |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
