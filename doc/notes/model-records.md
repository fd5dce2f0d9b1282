# Long records

Three records are too long for CI and are made by make targets: the model's linearity and spectrum over the mismatch record, and a sweep of the whole converter on transistors against the model. Each target fails when any of its runs fails, and none of them gates a sign-off row.

| Target | Runs | Writes |
|---|---|---|
| `make linearity` | the model bench at tt, ss_cold and ff_hot, then benches/linearity.py at each | build/records/linearity_CORNER.json |
| `make spectrum` | the same model runs, then benches/spectrum.py at each | build/records/spectrum_CORNER.json |
| `make sweep` | the model bench and four transistor chunks at tt and ss_cold, then `benches/sweep.py collect` at each | build/records/sweep_CORNER.json |

The model runs are `signoff sim signoff/altshift.toml model --corner CORNER --out build/records/model_CORNER -j 1`, shared by all three targets, and run again only when a cell, the model code or the sign-off configuration changes. Make runs at most two simulations at a time (RECORD_JOBS). Every record holds the command line of its script (run), the model run that gave its parameters (model_run) and the commit of the checkout (commit, marked +changes when tracked files differed from it).

## Model parameters

The model bench writes every parameter of the model at its corner to model_parameters.json in its run folder (build/records/model_CORNER/spec/model/CORNER): every unit of every group, the bridge, the top, topl, lnode and bottom-plate parasitics, the strays, the comparator's trip at code 0, trim steps, saturation, small-side shift, centring and noise, the unit, bridge and offset sigmas, vref, vcm and the temperature. The scripts rebuild the model from that file, so a record needs no ngspice run of its own and uses exactly the block parameters of the model bench at that corner.

The scripts then repeat the bench's mismatch record (mismatch_record in altshift/model.py): the same 200 draws from default_rng with seed 1, in the draw order given in the converter model's notes (Parameters), and the same ranking. The 5th-percentile draw is the one at rank 10 of 200 from the lowest SNDR, the draw whose SNDR the bench prints as sndr_p5_db.

## Linearity

Transition levels are noise-free (a ramp at LSB/8 from 8 LSB below 0 V to 8 LSB above VREF, then 24 bisection steps on each transition), with every draw at its own trim code from its noisy trim search. DNL of codes 1 to 1022 uses the end-point LSB, (T1023 - T1) / 1022. INL of code k is the end-point deviation of its upper transition, the running sum of the DNL, so it is zero at code 1022. The spread over the draws takes the worst |DNL| and the worst |INL| of each draw and gives their median, their 95th percentile (linear between ranks, numpy's default) and their largest value.

| Key | Contents |
|---|---|
| corner, run, model_run, commit | as above |
| draw | index of the 5th-percentile draw in draw order |
| codes | 1 to 1022 |
| dnl, inl | of that draw, one per code (LSB) |
| dnl_max_lsb, inl_max_lsb | worst \|DNL\| and \|INL\| of that draw |
| dnl_max_draws, inl_max_draws | the same for each of the 200 draws, in draw order |
| levels_v | the draw's 1023 transition levels (V) |

## Spectrum

The spectrum is the 4096-point record of the 5th-percentile draw, with kT/C and comparator noise on every decision as in the model bench, 1021 cycles of a sine 2 LSB inside each end of the range (-0.03 dBFS). The record is coherent and is not windowed. Mid-scale (511.5) is subtracted before the transform, so bin 0 holds the record's offset from mid-scale, and each bin is given in dB relative to a full-scale sine of 512 codes amplitude (a floor of -300 dB stands in for an exact zero). SNDR is the signal bin against every other bin but DC, SFDR the signal bin against the largest other bin but DC, and ENOB is (SNDR - 1.76) / 6.02 at the record's own amplitude.

| Key | Contents |
|---|---|
| corner, run, model_run, commit, draw | as for linearity |
| points, cycles | 4096, 1021 |
| power_dbfs | bins 0 to 2048 (dBFS) |
| sndr_db, sfdr_db, enob | of that draw |
| sndr_draws_db | SNDR of each of the 200 draws, in draw order |

## Sweep

The sweep converts 32 inputs on transistors at tt and ss_cold, on the extracted array (the altshift_cdac layout key of the sign-off configuration) with the schematics of the other cells, as the conversion and agreement benches do. The inputs are code centres. Codes 0 and 1023 are always in, and one code is drawn in each of 30 equal strata of codes 1 to 1022, all from default_rng with seed 1, after which the 32 codes are shuffled by the same generator (sweep_codes in altshift/records.py). Chunk k converts entries 8k - 7 to 8k, so every chunk reaches across the range.

| Chunk | Codes, in the order converted |
|---|---|
| 1 | 741 616 232 846 486 138 902 17 |
| 2 | 52 779 947 272 282 472 999 803 |
| 3 | 0 711 175 390 864 525 598 567 |
| 4 | 959 94 648 135 1023 318 371 419 |

Each chunk is one transient of the conversion bench's circuit with the start-up trim, read from benches/conv.sp as the agreement bench reads it, with its vinput PWL replaced by the chunk's eight levels. Each level moves at the times of the conversion bench's own moves, 1 ns ramps just after each sampling instant. The codes are read at the falling edges of done and the trim code at the first one, with the agreement bench's readings (altshift/agree.py), and any ngspice error, short listing or bit between the rails stops the chunk with a non-zero exit. The chunks are the benches sweep1 to sweep4 of benches/sweep.toml, which includes the sign-off configuration and is kept out of signoff/ because CI runs every configuration there. Each runs as `signoff sim benches/sweep.toml sweepN --corner CORNER --out build/records/sweepN_CORNER -j 1` in its own folder, and takes about 9 minutes of one core.

The model side converts the same 32 levels on the nominal array with noise off, after its own noise-free trim search, with the parameters of the model run at that corner. These are the parameters that block_parameters gives the agreement bench, because both benches call it on the same netlists.

| Key | Contents |
|---|---|
| corner, run, model_run, commit | as above, with transistor_runs listing the four chunk commands |
| inputs_v | the 32 levels, in sweep order (V) |
| codes_transistor, codes_model, codes_ideal | codes of each level |
| trim_transistor, trim_model | trim code of each chunk and of the model |

## Results

The records below were made on a clean clone: `make sweep` (which also makes the model runs at tt and ss_cold), then `make linearity` (the model run at ff_hot) and `make spectrum`, at commit b018f4e, and `make sweep` again at commit 1456b2c after the failure listed below. The same targets had given the same figures at commit 14bb35c, before the conversion bench's inputs changed. The model runs' offset and SNDR figures are in the converter model's notes (Results), and `signoff run signoff/altshift.toml` at b018f4e gives the same sndr_p5_db and dnl_max_lsb. Figures are from the model, on the block parameters of the extracted array and the schematic comparator and bootstrap at each corner.

| Linearity | tt | ss_cold | ff_hot |
|---|---|---|---|
| 5th-percentile draw, index and trim code | 75, 15 | 73, 14 | 23, 14 |
| dnl_max_lsb of that draw (code) | 0.432 (511) | 0.329 (127) | 0.713 (511) |
| inl_max_lsb of that draw (code) | 0.299 (479) | 0.377 (399) | 0.357 (511) |
| worst \|DNL\| over the draws, median, 95th percentile, largest | 0.284, 0.593, 0.754 | 0.241, 0.469, 0.626 | 0.411, 0.742, 0.906 |
| worst \|INL\| over the draws, median, 95th percentile, largest | 0.220, 0.357, 0.434 | 0.229, 0.363, 0.438 | 0.251, 0.383, 0.463 |
| draws whose worst \|DNL\| is above 0.5 LSB | 20 | 7 | 69 |

| Spectrum | tt | ss_cold | ff_hot |
|---|---|---|---|
| sndr_db | 59.47 | 60.08 | 58.54 |
| sfdr_db | 72.69 | 75.11 | 70.45 |
| enob | 9.59 | 9.69 | 9.43 |
| signal (dBFS) | -0.033 | -0.033 | -0.032 |
| SNDR over the draws, lowest, median, highest (dB) | 59.16, 59.92, 60.24 | 59.87, 60.53, 60.88 | 58.28, 58.92, 59.27 |

The largest spur is the third harmonic (bin 1033) at every corner. The worst DNL at tt and ff_hot is at code 511, the step where B32 takes over from the rest of the array. The nominal array, with its own noise-free trim and no draw, already has its worst DNL there, -0.28, -0.16 and -0.42 LSB at tt, ss_cold and ff_hot (the model on the parameters of the three model runs, from a script and not a target), and the capacitor draws add to it. model_dnl, a stretch row of 0.5 LSB on the 5th-percentile draw, is missed at ff_hot and stays listed in signoff/pending.

The sweep's records name commit 1456b2c, and the chunks took 365 to 384 s of ngspice CPU each at tt and 460 to 481 s at ss_cold. An earlier `make sweep` at commit 656bfae, with the former conversion inputs, gave the same codes.

| Sweep | tt | ss_cold |
|---|---|---|
| worst code difference, model against transistors (LSB) | 0 | 0 |
| worst code error on transistors against the code centres (LSB) | 0 | 0 |
| worst code error of the model (LSB) | 0 | 0 |
| trim code of the transistors in chunks 1 to 4 | 15, 15, 15, 15 | 15, 15, 15, 15 |
| trim code of the model | 15 | 14 |

Both ends convert right on transistors at both corners, code 0 as the first conversion after the trim (chunk 3) and code 1023 as the fifth (chunk 4). At ss_cold the model's trim search stops one code below the transistors' (14 against 15), as on the agreement bench, and the codes still agree. ff_hot was not swept.

## Records on the drawn comparator

Once every converter bench simulated the extracted comparator, `make plots` (which makes `make linearity` and `make spectrum` and their model runs) was run on a clone at commit ad68851, whose only change was the footnotes of doc/plots.py; the records name the commit as ad688515b6f6+changes. The model runs give the same sndr_p5_db and dnl_max_lsb as `signoff run signoff/altshift.toml` at that commit on a clean clone. The sweep was not rerun.

| Linearity and spectrum | tt | ss_cold | ff_hot |
|---|---|---|---|
| 5th-percentile draw, index | 76 | 131 | 76 |
| dnl_max_lsb of that draw (code) | 0.535 (511) | 0.358 (895) | 0.683 (511) |
| inl_max_lsb of that draw (code) | 0.364 (463) | 0.323 (431) | 0.383 (471) |
| worst \|DNL\| over the draws, median, 95th percentile, largest | 0.284, 0.593, 0.754 | 0.241, 0.469, 0.626 | 0.411, 0.742, 0.906 |
| worst \|INL\| over the draws, median, 95th percentile, largest | 0.220, 0.357, 0.434 | 0.229, 0.363, 0.438 | 0.251, 0.383, 0.463 |
| draws whose worst \|DNL\| is above 0.5 LSB | 20 | 7 | 69 |
| sndr_db, sfdr_db, enob | 59.49, 71.77, 9.59 | 60.09, 74.39, 9.69 | 58.57, 71.01, 9.44 |
| SNDR over the draws, lowest, median, highest (dB) | 59.26, 59.93, 60.24 | 59.81, 60.51, 60.79 | 58.26, 58.99, 59.30 |

The figures over all 200 draws are those of the schematic comparator to the third digit, because the capacitor draws set them. The 5th-percentile draw changed, since the draws' comparator offsets (1.89 mV sigma for the drawn fingers, against 1.77 mV) and the drawn comparator's trim steps and small-side trip move each draw's SNDR a little. Its worst DNL is 0.54 LSB at tt, over the stretch row's 0.5, and 0.68 LSB at ff_hot. The largest spur is the third harmonic (bin 1033) at tt and ff_hot and the eleventh (bin 1057) at ss_cold, 0.15 dB above the third there.

## Failures met

| Case | Cause | Fix |
|---|---|---|
| on the first clean clone after the conversion bench took its new inputs, every sweep chunk stopped with "transient() missing 2 required positional arguments" | the agreement bench's transient had begun to take the time step and stop time from benches/conv.sp's tran line, and the sweep still called it without them | the sweep reads them from conv.sp as the agreement bench does (commit 1456b2c) |

No other run of the three targets failed, and no code of the sweep differed. The one figure not met is model_dnl at ff_hot (0.713 LSB against the stretch limit of 0.5 LSB), whose cause is given in the converter model's notes (Results) and which stays listed in signoff/pending.
