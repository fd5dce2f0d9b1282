# altshift

altshift is a 10-bit, 1 MS/s successive-approximation ADC hard IP for SKY130 (sky130A, 1.8 V devices). It is the housekeeping converter of a power-management chip and reads battery, rail and die-temperature voltages from -40 to 125 C on a 1.6 to 2.0 V supply. The input is single-ended, from 0 to VREF (1.2 V), and is sampled on the top plate of a bridged MIM capacitor array that is reset to VCM.

The converter uses bit-shift switching. The three MSBs are resolved on a small sub-array of 1, 2 and 4 units and then shifted into the 8, 16 and 32 unit array through a boosted NMOS shift switch. The joined array finishes the conversion with eight decisions, one of them redundant, so that a small-side error of up to 64 LSB in either direction is corrected. The comparator's offset is trimmed at start-up by the same successive-approximation sequencer, which runs a 5-bit search on a capacitive trim with the DAC at mid-scale. No code is issued before `cal_done`.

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

Every figure below is from the schematic (the capacitor array is not drawn yet) and names the run that made it. The specification's limits are in `signoff/altshift.limits.toml`.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| worst code error on eight inputs (LSB) | 2 at tt, 3 at corners | see below | | | schematic, `conv` |
| cal_done after reset release (cycles) | 40 | | | | schematic, `conv` |
| power at 1 MS/s, 1.8 V (uW) | 25 | | | | schematic, `conv` |
| trim step (mV) | 1.5 | | | | schematic, `trim` |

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
| `cells/` | one SPICE subcircuit per block; the four leaf cells are signed off, `altshift_core` and `altshift` are included by the benches |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks and command benches run by signoff |
| `flow/` | the OpenROAD flow configuration and timing script for the sequencer |
| `altshift/` | measurement code used by the benches |
| `tests/` | tests of the measurement code and the sequencer's bench; `tests/faults/` holds planted faults |
| `doc/` | design review and design notes |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
