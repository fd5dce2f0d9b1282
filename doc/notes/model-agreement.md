# Model against transistors

benches/agree.py checks the Python model of doc/notes/model-converter.md against one transistor-level transient of the whole converter at the same corner. Both sides convert the eight inputs of the conversion bench (the centres of codes 3, 131, 250, 509, 515, 700, 893 and 1020).

The model side takes its parameters from the corner's netlists through block_parameters in altshift/spice.py, the function that benches/model.py also calls, so the two benches run the same array AC runs, trip bisections and comparator .noise. The model then converts on the nominal array with noise off, after its own noise-free trim search.

The transistor side is the circuit of benches/conv.sp, which altshift/agree.py reads from that deck (everything between its title line and its control block), so it has the same supplies, pins, clock, reset, 1 kohm input and input timing. The model converts the levels of that deck's vinput source. The circuit runs with cells/altshift_core.spice and cells/altshift.spice on the corner's schematic netlists and the sequencer in d_cosim from build/cosim/altshift_cosim.so. Gear integration is kept (doc/notes/conv-integration.md). Only done, the code bits, the trim bits and the vref source current are saved, and ngspice writes them to a listing that altshift/agree.py reads.

| Figure | Side | Measurement |
|---|---|---|
| code_transistor_N | transistors | code bits at each falling edge of done, interpolated, each bit refused between 20 % and 80 % of VDD |
| code_model_N | model | Converter.convert after Converter.calibrate |
| code_diff_lsb | both | worst \|model - transistor\| over the eight inputs |
| trim_transistor, trim_model | both | trim code after the start-up search, the transistor one read at the first falling edge of done |
| vref_charge_transistor_N_fc | transistors | minus the integral of i(vreference) over the frame of input N |
| vref_charge_model_N_fc | model | bit-shift switching, the charge of every DAC step of the frame |
| vref_charge_conventional_N_fc | model | conventional MSB-first switching on the joined array, ideal comparator |
| vref_charge_ratio | both | transistor charge over conventional model charge, at input 509 |

A frame runs from the rising edge that starts it to the one that starts the next, and done rises at the first of these edges. The charge window is moved a quarter period ahead of both edges, where the clock is low and the latch has settled, so that no switching edge is split between two frames. On the first tt listing the frame charge moved by less than 0.3 % for leads from 0 to three quarters of a period.

vref_charge_ratio is taken on input 509 because its centre (0.597070 V) is the nearest to VREF/2. Input 515 is printed beside it.

The bench exits non-zero on any ngspice error, a missing vector, a garbled or short listing, a transient that stops early, a count of done edges other than eight, or a code or trim bit between the rails. tests/test_agree.py covers these readings without ngspice.

## Results

Runs of `signoff sim signoff/altshift.toml agree --corner tt`, `--corner ss_cold` and `--corner ff_hot` (schematic netlists of altshift_bootstrap, altshift_cdac, altshift_comparator and altshift_driver, ngspice-45). Model figures are from the model with parameters from the schematic block runs, and transistor figures are from the transient.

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

vref_charge (stretch) is missed at every corner, and the model shows the same excess as the transistors. Both inputs beside mid-scale take a costly path of the bit-shift scheme. A sweep of the model over all 1024 code centres (not a bench run) on an ideal array of 19.84 fF units with beta = 0.034, the tt parasitics and an ideal comparator puts the bit-shift charge above the conventional one at codes 448 to 511 (1.66 to 1.76 times) and 704 to 767 (1.20 to 1.24 times), and below it everywhere else (0.74 times on average over all codes). Input 509 lies in the first range. The small side's trip lies 4.5 mV below the joined one at tt (the shift switch's charge and the latch kick), about 4 LSB at top, so the small side also decides input 515 as below 512, and the joined search then corrects the code. On the same ideal array, a -4.5 mV small-side shift raises the charge at the centres of 512 and 515 from 887 and 880 fC to 1675 and 1668 fC. The mid-scale figure of benches/model.py (vref_charge_ratio_model, 0.635 at tt) converts the centre of code 512 with an ideal comparator, so it leaves this shift out and is optimistic.

At ss_cold the transistors read one code low from 3 to 893 and right at 1020, while the model read every code right with the same trim code. Because the inputs are code centres, the transistors' transfer lay 0.5 to 1.5 LSB below the ideal one from 3 to 893. The start-up trim sampled its top plate 0.49 mV lower than the conversions, because its half-cycle reset did not settle the top plates from 0 V at ss_cold. altshift_hold now holds the array at vcm while rst_n is low (doc/notes/ss-cold-offset.md). The figures above were made before that change and before the centring varactor (doc/notes/comparator-design.md), which the model carries as a rise of the joined trip in conversion (centre_mv of the model bench). After both changes `signoff sim signoff/altshift.toml agree --corner ss_cold` reads every code right on both sides (code_diff_lsb 0). The trim code is 15 on the transistors and 14 in the model, and the transistors' VREF charge at input 515 fell to 1095 fC, below the conventional model's 1646 fC, because the higher trim code also raised the small side's trip and input 515 now takes the cheaper path. vref_charge_ratio at input 509 is 1.829. tt and ff_hot have not been rerun.

### On the extracted array

Run of `signoff sim signoff/altshift.toml agree --corner tt --out build/run_agree_tt -j 1` with the extraction of altshift_cdac and the model reading it as in doc/notes/model-converter.md. ss_cold and ff_hot have not been rerun on the extraction.

| Figure | tt |
|---|---|
| transistor codes | 2 130 249 508 514 699 892 1019 |
| model codes | 3 131 249 508 515 700 893 1020 |
| code_diff_lsb | 1 |
| trim code, transistors and model | 14, 15 |
| VREF charge at 509, transistors, model bit-shift and conventional (fC) | 3556, 3344, 1994 |
| vref_charge_ratio | 1.783 |
| VREF charge at 515, transistors, model bit-shift and conventional (fC) | 2644, 2422, 2102 |
| ngspice CPU (s) | 397 |

model_agree holds (1 LSB against at most 2), and vref_charge is missed as on the schematic. The model reads 250 and 509 one code low, as the transistors do, and the other six inputs right, where the transistors read one code low. The VREF charge is about 1.5 times that of the schematic, because the extracted bottom lines carry about 0.4 of the array's capacitance in their own parasitics and coupling, and the transistors still draw 6 % to 9 % more than the model.

## Failures met

| Case | Cause | Fix |
|---|---|---|
| vref_charge_ratio above 1 at every corner | the bit-shift scheme's charge at input 509, and the small-side trip shift that sends input 515 the same way (see above) | none yet. The bench measures what the row asks, and the model and the transistors agree on it. A small-side trip nearer the joined one would move input 515 back to the cheaper path, but not input 509 |
