# Model against transistors

benches/agree.py checks the Python model of doc/notes/model-converter.md against one transistor-level transient of the whole converter at the same corner. Both sides convert the eight inputs of the conversion bench (the centres of codes 3, 250, 509, 511, 512, 515, 700 and 1020).

The model side takes its parameters from the corner's netlists through block_parameters in altshift/spice.py, the function that benches/model.py also calls, so the two benches run the same array AC runs, trip bisections and comparator .noise. The model then converts on the nominal array with noise off, after its own noise-free trim search.

The transistor side is the circuit of benches/conv.sp, which altshift/agree.py reads from that deck (everything between its title line and its control block), so it has the same supplies, pins, clock, reset, 1 kohm input and input timing. The time step and stop time of the transient come from that deck's tran line. The model converts the levels of that deck's vinput source. The circuit runs with cells/altshift_core.spice and cells/altshift.spice on the corner's schematic netlists and the sequencer in d_cosim from build/cosim/altshift_cosim.so. Gear integration is kept (doc/notes/conv-integration.md). Only done, the code bits, the trim bits and the vref source current are saved, and ngspice writes them to a listing that altshift/agree.py reads.

| Figure | Side | Measurement |
|---|---|---|
| code_transistor_N | transistors | code bits at each falling edge of done, interpolated, each bit refused between 20 % and 80 % of VDD |
| code_model_N | model | Converter.convert after Converter.calibrate |
| code_diff_lsb | both | worst \|model - transistor\| over the eight inputs |
| trim_transistor, trim_model | both | trim code after the start-up search, the transistor one read at the first falling edge of done |
| vref_charge_transistor_N_fc | transistors | minus the integral of i(vreference) over the frame of input N |
| vref_charge_model_N_fc | model | bit-shift switching, the charge of every DAC step of the frame |
| vref_charge_conventional_N_fc | model | conventional MSB-first switching on the joined array, ideal comparator |
| vref_charge_ratio_N | both | transistor charge over conventional model charge, at input N (509, 511, 512 and 515) |
| vref_charge_ratio | both | vref_charge_ratio_509, the figure of the stretch row vref_charge |

A frame runs from the rising edge that starts it to the one that starts the next, and done rises at the first of these edges. The charge window is moved a quarter period ahead of both edges, where the clock is low and the latch has settled, so that no switching edge is split between two frames. On the first tt listing the frame charge moved by less than 0.3 % for leads from 0 to three quarters of a period.

The eight inputs are both ends of the range (3 and 1020), the quarter points (250 and 700) and a cluster at mid-scale (509, 511, 512 and 515). Input 509 (0.597070 V) lies in the codes 448 to 511, where bit-shift switching costs more than conventional switching, and its ratio is the row's figure. Inputs 511 and 512 are the code centres either side of VREF/2 (0.599414 and 0.600586 V), and the bench stops unless they are the two inputs nearest VREF/2 from below and above. Input 515 lies 3.5 LSB above the threshold of code 512, so it takes the costlier path only while the small side's trip lies more than about 3.5 LSB below the joined one. The cluster replaced inputs 131 and 893, which tested no other path than 250 and 700.

The bench exits non-zero on any ngspice error, a missing vector, a garbled or short listing, a transient that stops early, a count of done edges other than eight, or a code or trim bit between the rails. tests/test_agree.py covers these readings without ngspice.

## Results

Runs of `signoff sim signoff/altshift.toml agree --corner tt`, `--corner ss_cold` and `--corner ff_hot` (schematic netlists of altshift_bootstrap, altshift_cdac, altshift_comparator and altshift_driver, ngspice-45), with the former inputs 131 and 893 in place of 511 and 512. Model figures are from the model with parameters from the schematic block runs, and transistor figures are from the transient.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| transistor codes | 3 131 250 509 515 700 893 1020 | 2 130 249 508 514 699 892 1020 | 3 131 250 509 515 700 893 1020 |
| model codes | 3 131 250 509 515 700 893 1020 | 3 131 250 509 515 700 893 1020 | 3 131 250 509 515 700 893 1020 |
| code_diff_lsb | 0 | 1 | 0 |
| trim code, transistors and model | 15, 15 | 14, 14 | 15, 15 |
| VREF charge at 509, transistors (fC) | 2403 | 2787 | 2060 |
| VREF charge at 509, model bit-shift (fC) | 2251 | 2648 | 1898 |
| VREF charge at 509, model conventional (fC) | 1294 | 1521 | 1092 |
| vref_charge_ratio | 1.857 | 1.832 | 1.886 |
| VREF charge at 515, transistors, model bit-shift and conventional (fC) | 1757, 1669, 1400 | 2051, 1964, 1646 | 1494, 1408, 1180 |
| ngspice CPU (s) | 597 | 678 | 620 |

model_agree holds at every corner. The transistors draw 4 % to 9 % more VREF charge than the model's bit-shift switching on the same frame, which is in line with the drivers' own junctions and crossover current that the model leaves out.

vref_charge (stretch) is missed at every corner, and the model shows the same excess as the transistors. Both inputs beside mid-scale take a costly path of the bit-shift scheme. A sweep of the model over all 1024 code centres (not a bench run) on an ideal array of 19.84 fF units with beta = 0.034, the tt parasitics and an ideal comparator puts the bit-shift charge above the conventional one at codes 448 to 511 (1.66 to 1.76 times) and 704 to 767 (1.20 to 1.24 times), and below it everywhere else (0.74 times on average over all codes). Input 509 lies in the first range. The small side's trip lies 4.5 mV below the joined one at tt (the latch kick, partly offset by the shift switch's charge, see Shift dummy below), about 4 LSB at top, so the small side also decides input 515 as below 512, and the joined search then corrects the code. On the same ideal array, a -4.5 mV small-side shift raises the charge at the centres of 512 and 515 from 887 and 880 fC to 1675 and 1668 fC. The mid-scale figure of benches/model.py (vref_charge_ratio_model, 0.635 at tt) converts the centre of code 512 with an ideal comparator, so it leaves this shift out and is optimistic.

At ss_cold the transistors read one code low from 3 to 893 and right at 1020, while the model read every code right with the same trim code. Because the inputs are code centres, the transistors' transfer lay 0.5 to 1.5 LSB below the ideal one from 3 to 893. The start-up trim sampled its top plate 0.49 mV lower than the conversions, because its half-cycle reset did not settle the top plates from 0 V at ss_cold. altshift_hold now holds the array at vcm while rst_n is low (doc/notes/ss-cold-offset.md). The figures above were made before that change and before the centring varactor (doc/notes/comparator-design.md), which the model carries as a rise of the joined trip in conversion (centre_mv of the model bench). After both changes `signoff sim signoff/altshift.toml agree --corner ss_cold` reads every code right on both sides (code_diff_lsb 0). The trim code is 15 on the transistors and 14 in the model, and the transistors' VREF charge at input 515 fell to 1095 fC, below the conventional model's 1646 fC, because the higher trim code also raised the small side's trip and input 515 now takes the cheaper path. vref_charge_ratio at input 509 is 1.829. tt and ff_hot have not been rerun.

### On the extracted array

Runs of `signoff sim signoff/altshift.toml agree --corner CORNER --out build/run_agree_CORNER_before -j 1` at tt, ss_cold and ff_hot on the final design, with the extraction of altshift_cdac (shift dummy at 0.42 um) and the model reading it as in doc/notes/model-converter.md.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| transistor and model codes | 3 250 509 511 512 515 700 1020 | 3 250 509 511 512 515 700 1020 | 3 250 509 511 512 515 700 1020 |
| code_diff_lsb | 0 | 0 | 0 |
| trim code, transistors and model | 15, 15 | 15, 14 | 15, 15 |
| VREF charge at 509, transistors, model bit-shift and conventional (fC) | 3550, 3344, 1994 | 3928, 3741, 2221 | 3214, 2991, 1792 |
| the same at 511 (fC) | 3493, 3302, 1952 | 3866, 3692, 2172 | 3165, 2955, 1757 |
| the same at 512 (fC) | 2650, 2430, 2110 | 2941, 2727, 2358 | 2392, 2167, 1889 |
| the same at 515 (fC) | 2642, 2422, 2102 | 1582, 1468, 2349 | 2396, 2160, 1882 |
| vref_charge_ratio (input 509) | 1.780 | 1.768 | 1.794 |
| vref_charge_ratio_511 | 1.789 | 1.780 | 1.801 |
| vref_charge_ratio_512 | 1.256 | 1.247 | 1.266 |
| vref_charge_ratio_515 | 1.257 | 0.674 | 1.273 |
| ngspice CPU (s) | 605 | 579 | 626 |

model_agree holds at every corner, and vref_charge is missed at every corner. Inputs 509 and 511 lie in the codes 448 to 511 and cost 1.77 to 1.80 times the conventional charge. Inputs 512 and 515 take the cheaper path only where the small side decides them as 512 or above. At tt and ff_hot the small side's trip lies far enough below the joined one that it decides both below 512, and the joined search corrects the code at 1.25 to 1.27 times the conventional charge. At ss_cold input 515 takes the cheaper path (0.67), and input 512 does not. The model takes the same paths as the transistors at every input and corner. The VREF charge is about 1.5 times that of the schematic, because the extracted bottom lines carry about 0.4 of the array's capacitance in their own parasitics and coupling, and the transistors draw 5 % to 11 % more than the model's bit-shift switching on the same frame.

The model bench at tt on the same design (`signoff sim signoff/altshift.toml model --corner tt --out build/run_model_tt_before -j 1`) puts the small side's trip 4.18 mV below the joined one (small_offset_mv -3.64 less pre_offset_mv 0.54). `signoff sim signoff/altshift.toml conv --corner tt --out build/run_conv_tt_before -j 1` reads every input right (err_lsb 0) with cal_done after 20 cycles and 14.41 uW, and the same bench at ss_cold and ff_hot (`--out build/run_conv_CORNER`) reads every input right with cal_done after 20 cycles and 11.38 and 35.10 uW. With the former inputs 131 and 893 in place of 511 and 512, the final design gave 13.90 uW at tt and the same ratio at input 509.

A first tt run on the extraction, before the array hold and the centring varactor, read the transistor codes one low at six inputs (code_diff_lsb 1, trim code 14 on the transistors and 15 in the model) with a ratio of 1.783 at input 509.

### Shift dummy

The shift switch's half-size dummy leaves a step of -2.0 to -2.6 LSB on top as the switch opens (doc/notes/cdac-array.md, Devices). To bring the small side's trip nearer the joined one, the dummy was widened to 0.87 um, which nulls the step at tt, and the benches were rerun on that extraction: `agree --corner CORNER --out build/run_agree_CORNER` at the three corners, `model --corner tt --out build/run_model_tt`, `conv --corner tt --out build/run_conv_tt`, and `trim --corner tt` and `--corner ff_hot` (build/run_trim_CORNER), each with `signoff sim signoff/altshift.toml` and `-j 1`. `signoff run signoff/altshift_cdac.toml` passed on that layout (zero DRC errors, LVS match of 88 devices and 19 ports, array_codes 1.27 LSB at worst).

| Figure | tt, 0.42 um | tt, 0.87 um | ss_cold, 0.42 um | ss_cold, 0.87 um | ff_hot, 0.42 um | ff_hot, 0.87 um |
|---|---|---|---|---|---|---|
| shift_step_lsb (array bench) | -2.44 | +0.02 | -2.04 | -0.50 | -2.56 | +1.36 |
| vref_charge_ratio (input 509) | 1.780 | 1.780 | 1.768 | 1.769 | 1.794 | 1.794 |
| vref_charge_ratio_511 | 1.789 | 1.790 | 1.780 | 1.780 | 1.801 | 1.801 |
| vref_charge_ratio_512 | 1.256 | 1.256 | 1.247 | 1.247 | 1.266 | 1.266 |
| vref_charge_ratio_515 | 1.257 | 1.257 | 0.674 | 1.243 | 1.273 | 1.273 |
| code_diff_lsb | 0 | 0 | 0 | 0 | 0 | 0 |
| small-side trip shift (mV) | -4.18 | -6.20 | | | | |
| dnl_max_lsb (model bench) | 0.461 | 0.568 | | | | |
| conv err_lsb, cal_cycles, power_uw | 0, 20, 14.41 | 0, 20, 14.41 | | | | |
| trim step_mv | 0.91 | 0.91 | | | 1.18 | 1.18 |

The wider dummy moved the small side's trip 2.0 mV further below the joined one, not nearer. The charge that the switch leaves on top raises the small side's trip and so works against the latch kick, the larger part of the shift, and a smaller step leaves more of the kick. At ss_cold input 515 then took the costlier path as well, and tt and ff_hot did not change. The model's DNL at tt rose from 0.46 to 0.57 LSB, over the 0.5 LSB of the stretch row model_dnl, which it met before. The trim bench holds the comparator alone, so it gave the same figures. Because the change moved the trip away from the joined one and lost model_dnl at tt, the dummy was set back to 0.42 um.

The other direction was measured on a copy of the project with xmdummy left out of cells/altshift_cdac.py and layout/altshift_cdac.tcl, which was not kept. There the array bench at tt (`signoff sim signoff/altshift_cdac.toml array --corner tt`) gave a shift step of -5.37 LSB and array_codes 1.22 LSB, and the model bench at tt put the small side's trip 1.76 mV below the joined one, with a DNL of 0.48 LSB. The agree bench read every code right at tt and ff_hot (code_diff_lsb 0), and input 515 took the cheaper path on the transistors at both corners (ratio 0.687 at tt and 0.703 at ff_hot). The model still sent input 515 the costlier way at ff_hot. Inputs 509, 511 and 512 kept their ratios (1.780, 1.789 and 1.256 at tt, 1.794, 1.801 and 1.266 at ff_hot). ss_cold, the conversion, offset and start-up benches were not run without the dummy, and the array keeps the half-size dummy.

## Failures met

| Case | Cause | Fix |
|---|---|---|
| vref_charge_ratio above 1 at every corner | the bit-shift scheme's charge at inputs 509 and 511, and the small-side trip shift that sends inputs 512 and 515 the same way (see above) | none. The bench measures what the row asks, and the model and the transistors agree on it. A shift dummy widened to 0.87 um moved the small side's trip further from the joined one (Shift dummy) and was set back. A trip nearer the joined one would move inputs 512 and 515 to the cheaper path, but not inputs 509 and 511 |
