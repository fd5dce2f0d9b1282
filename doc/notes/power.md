# Power by block

benches/power.py runs the circuit of benches/conv.sp (start-up trim, then its first four inputs, 3, 250, 509 and 511) with every block of altshift_core on its own vdd net, each fed from vdd through a 0 V probe. It reads the cells from altshift_core itself and refuses an instance that draws from vdd without belonging to a block, and it exits non-zero unless the probes carry the supply current within 0.5 %. Power is averaged over four frames from one period after cal_done, as the conversion bench averages over eight. The figures below were made with the former inputs, whose first four were 3, 131, 250 and 509, and have not been rerun with the present ones. The reset figures average the vdd power between 100 and 195 ns, while rst_n is low and the clock runs, so the comparator does not evaluate and no bottom plate switches.

| Figure | Meaning |
|---|---|
| power_uw | vdd and VREF power over the four frames |
| power_BLOCK_uw | vdd power of one block (bootstrap, drivers, comparator, array, hold) |
| power_vref_uw | VREF power, the charge that the drivers take from the vref pin |
| share_BLOCK_pct, share_vref_pct | each of these over power_uw |
| reset_BLOCK_uw, reset_total_uw | vdd power while rst_n is low |

## Results

Runs of `signoff sim signoff/altshift.toml power --corner tt` and `--corner ff_hot` (schematic netlists).

| Block | tt (uW) | tt share | ff_hot (uW) | ff_hot share | ff_hot with rst_n low (uW) |
|---|---|---|---|---|---|
| comparator | 9.80 | 73.5 % | 23.52 | 69.7 % | 8.99 |
| drivers | 1.18 | 8.9 % | 5.72 | 16.9 % | 4.15 |
| VREF | 1.66 | 12.4 % | 1.44 | 4.3 % | |
| bootstrap | 0.63 | 4.7 % | 1.67 | 4.9 % | 0.55 |
| hold | 0.04 | 0.3 % | 0.97 | 2.9 % | 0.00 |
| array (shift dummy driver) | 0.02 | 0.2 % | 0.44 | 1.3 % | 0.68 |
| total | 13.34 | | 33.74 | | 14.37 |

The four frames give 13.34 uW at tt, against 12.98 uW over the eight frames of the conversion bench, because the inputs differ. The comparator takes three quarters of the power at tt, above its 7 uW budget. Its switched integration load and kick cancellation devices are charged on every one of the 11 evaluations of a frame, and the clock inverter of the clock gate switches on all 16 cycles.

## What draws the power at ff_hot

At ff_hot the converter draws 33.7 uW, of which 14.4 uW is drawn with rst_n low, where nothing but the clock gate switches. Most of that is subthreshold leakage at 125 C and 2.0 V. The comparator alone draws 8.30 uW in a transient at ff_hot with en low and the clock stopped, and 0.006 uW at tt. Per-device currents of that run (a development deck of the comparator alone, savecurrents) show where it goes:

| Device | Leakage at ff_hot (nA) |
|---|---|
| trim driver of bit 4, int_p side (xsel_p4 off, 6.72 um) | 1289 |
| balance driver of bit 4, int_n side (xref_p4 off, 6.72 um) | 1289 |
| eval driver (xeval_n and xeval_p) | 625 |
| output SR latch | 336 |
| every other device | below 152 each |

The bit-4 drivers hold their outputs low at the reset code, so their 6.72 um PMOS devices are off and leak 190 nA/um, which is 5.2 uW of the comparator's 8.3 uW. Each of the twelve bottom-plate drivers leaks 0.18 uA from vdd in its logic at ff_hot (an operating point of one driver with d and hiz low), 4.4 uW in all. The rest (33.7 - 14.4 = 19.3 uW) is about 1.5 times the same part at tt (13.1 uW), against the factor of (2.0 / 1.8)^2 = 1.23 that the supply alone would give.

The power row is a limit at tt only. Leakage at ff_hot could be cut by giving the trim and balance drivers high-threshold PMOS devices (pfet_01v8_hvt), which do not switch during a conversion, so their speed does not matter. That change has not been tried.

## On the drawn array

With the extracted array, the trim unit at 0.33 um and the 1.5-cycle calibration reset, `signoff sim signoff/altshift.toml power --corner tt` and `--corner ff_hot` give:

| Block | tt (uW) | tt share | ff_hot (uW) | ff_hot share |
|---|---|---|---|---|
| comparator | 9.91 | 69.1 % | 23.70 | 67.7 % |
| drivers | 1.18 | 8.3 % | 5.71 | 16.3 % |
| VREF | 2.52 | 17.6 % | 2.30 | 6.6 % |
| bootstrap | 0.64 | 4.5 % | 1.68 | 4.8 % |
| hold | 0.05 | 0.3 % | 0.97 | 2.8 % |
| array (shift dummy driver) | 0.04 | 0.3 % | 0.66 | 1.9 % |
| total | 14.34 | | 35.03 | |

The VREF power grows on the drawn array, which agrees with the larger bottom-plate parasitics of the extraction (beta of 0.31 to 0.60, doc/notes/cdac-array.md); the runs did not separate the causes. The reset-window figures above were not rerun.
