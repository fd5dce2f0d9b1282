# CI time

CI (`bash .ci/run`, then `make test`) runs pytest and the sign-offs of signoff/altshift_cdac.toml, signoff/altshift_comparator.toml and signoff/altshift.toml. Nearly all of its time is transistor simulation in two places. The offset bench runs 20 mismatch samples at three corners in both the converter and the comparator configuration. The whole converter's transient is run by conv, agree and startup in CI, and by frame, power and sweep outside it. Both are made cheaper below without dropping a row, a sample, a corner or a fault, and the three sign-offs run side by side.

Every figure in this note is from a run at tt on this machine with `signoff sim signoff/altshift.toml BENCH --corner tt --out build/DIR -j 1` (offset with `--samples 3`), where DIR is the run folder named in the tables, unless it says otherwise. The runs before the changes used the files of commit 22103db, copied to build/exp/base and named in copies of the configuration in build/exp. frame and sweep were not run after the changes. The CPU times are those of the whole `signoff sim` run (user and system time from /usr/bin/time), which includes the extraction of the two drawn cells, unless the table says otherwise. The whole CI is measured at the end of this note.

## Conversion transient

The conversion bench ran `tran 0.1n 9.6u`. Without a largest step ngspice takes the smaller of the time step and a fiftieth of the run, so every step was at most 0.1 ns. Most of a clock period is quiet, and the steps that set the figures are those through the comparator's decision after each falling clock edge and through the sampling and bottom-plate switching after each rising edge.

benches/conv.sp now holds a breakpoint grid, a PWL source on its own 1 Mohm load whose corners repeat every clock period (`r=0`). Its corners are 0.25 ns apart from 0.25 ns before each rising edge to 4 ns after it and from 0.75 ns before each falling edge to 4 ns after it. ngspice restarts with a tenth of the last step after each breakpoint, so the step in these windows stays at 0.13 ns or below (about four steps a corner). Elsewhere the step may grow to 1 ns (`tran 0.1n 9.6u 0 1n`). A copy of the tt run deck stopped at 2.5 us took 11345 accepted steps (build/exp/convprof/v2.log), against at least 25000 with 0.1 ns steps. benches/startup.sp and benches/frame.sp carry the same grid and largest step. agree, power and sweep take the circuit and the tran line of benches/conv.sp (altshift/agree.py conversion_circuit and conversion_timing).

Long steps between the clock edges spoil a mean of a branch current taken over the listed points. The trapezoidal mean of i(vreference) lost 1.2 % of the reference charge of a frame, so the charge is now integrated by the simulator itself. Each source's branch current drives a 1 pF node through a B source scaled by 1e-3, so the node reads 1 V for each nC (supply_charge, reference_charge, and charge_BLOCK for the block probes of the power bench). The integral uses the simulator's own integration formula and steps, so it is the charge that the circuit conserves. The nodes have no dc path, so `.ic` holds them at 0 V for the operating point (without it the operating point fell back to gmin stepping and agree stopped on the singular-matrix warning). A resistor in its place was tried and dropped, because the node then settles at the operating point's current through the resistor and that current drops out of the integral. conv takes its supply and reference currents, agree its frame charges and power its block currents from these nodes, and the decks save them in place of the branch currents.

The frame after the trim (1.47 to 2.47 us) in copies of the tt run deck stopped at 2.5 us, with charge nodes added and run in plain ngspice (build/exp/convprof, base_q.sp and v2_q.sp):

| Steps | Reference current, trapezoidal mean (uA) | Reference current from the charge node (uA) |
|---|---|---|
| at most 0.1 ns everywhere | -1.10982 | -1.10878 |
| the grid, at most 1 ns elsewhere | -1.09636 | -1.10924 |

The stop time stays at 9.6 us. The power window ends 8 us after the first period past cal_done, at 9.47 us for 20 calibration cycles, and a corner that took one cycle more would end at 9.53 us.

## Offset bench

A sample took 46 transients: bisections for the trip at code 16 (10 runs), at code 31 or 0 (8), at the searched code (7), at the searched code in conversion (7) and on the small side (9), and the five trials of the trim search with three votes each.

Each bisection now begins in a narrower window (altshift/offset.py window_near). A window is two adjacent nodes of the original bisection at some depth, so a trip inside it meets the same probes after the first and ends in the same final bracket, and the figure is the same. A window that misses the trip costs its runs and the next wider one is tried, the original range last.

| Trip | Original range and runs | First windows |
|---|---|---|
| code 16 | -32 to 32 mV, 10 | 16 mV wide about 0 (8 runs), then 32 mV (9) |
| code 31 or 0 | 2 to 26 mV from code 16's trip, 8 | 8 to 20 mV (7) |
| searched code | 6 mV about the linear prediction, 7 | 3 mV (6) |
| searched code in conversion | 6 mV about the searched code's trip, 7 | 0 to 0.75 mV above it (4), then 3 mV (6) |
| small side | -48 to 48 mV, 9 | 24 mV about code 16's trip less 8 mV (7) |

A transient is the same up to its stop time whatever follows it, so each trial of the trim search first runs to the second vote. The third vote is taken, in a full three-vote run, only when the first two differ.

The offset deck's breakpoints through each decision are now 0.25 ns apart instead of 0.1 ns. With the windows and the votes already changed, this cut the CPU time of samples 1 to 3 from 542 s (build/new_offset) to 498 s (build/d_offset) and left every figure the same.

The block parameters of model and agree (altshift/spice.py TripBench) use the same windows for the trips at codes 16, 0 and 31, on the small side and in conversion. The offset bench of signoff/altshift_comparator.toml runs the same code on other netlists and was not run.

## Sign-offs side by side

`make test` runs pytest and then signoff/altshift.toml on CONVERTER_CORES (5) beside signoff/altshift_cdac.toml and then signoff/altshift_comparator.toml on BLOCK_CORES (3). The converter's configuration holds about five eighths of the simulation (its offset bench, agree, conv, startup, model, trim and the faults, against the comparator's offset bench and trim_match and the array's short benches), so that the two chains take about the same time. Each run writes build/test/CONFIG.log and its exit status, and the logs are printed in turn once both chains have ended. Any failed or missing status fails the target. Faults are planted in a copy of the project, so the runs share no files apart from the built layout and sequencer, which they only read.

## Figures and CPU time at tt

The runs before the changes are in build/base_BENCH and those after in build/ic_BENCH (build/new_startup, build/new_model and build/final_offset for startup, model and offset, whose files did not change after them). The machine was shared with other runs at a load of about 5 on 8 cores during both, so the CPU times carry some tens of percent of noise. For agree and model the time is the bench's own ngspice_cpu_s figure, and for conv before the changes it is the CPU time of its ngspice process.

| Bench | CPU before (s) | CPU after (s) | Figures |
|---|---|---|---|
| conv | 1143 (ngspice) | 551 | every code, err_lsb 0 and cal_cycles 20 the same; power_uw 17.029 to 17.126 (below) |
| agree | 1627 | 794 | every code and trim code, and every model figure, the same; the four frames' VREF charges 0.02 to 0.06 % lower (vref_charge_ratio 1.77974 to 1.77866) |
| startup | 635 | 292 | cal_cycles 20, trim code 16, codes 509 and 515 and err_lsb 0, the same |
| model | 306 | 278 | the same but for integration_ps (10254.5 to 10249.2), comparator_noise_uv (209.555 to 209.594) and sndr_median_db (59.9325 to 59.9303) |
| offset, samples 1 to 3 | 646 | 368 | every figure of every sample the same (pre_mv 2.15625, 2.28125 and -5.28125) |
| power (outside CI) | 516 | 318 | power_uw 17.585 to 17.684, comparator 12.47 to 12.56 uW, drivers 1.253 to 1.262 uW, VREF 3.132 to 3.130 uW; the power with rst_n low 0.414 to 0.424 uW |

The figures are held to these resolutions:

| Figure | Resolution |
|---|---|
| codes, trim codes, cal_cycles | exact |
| offset bench trips | the final bisection bracket: 62.5 uV at code 16, 93.75 uV at code 31 or 0, 46.9 uV at the searched code, 187.5 uV on the small side |
| model and agree trips (TripBench) | the final bracket, at most 20 uV |
| integration_ps | the interpolation of a crossing between steps of 0.03 to 0.13 ns, a few ps |
| charges and currents | the trapezoidal mean against the simulator's integral on the same 0.1 ns steps: 0.1 % for the reference, 0.3 % for the supply |

The offset bench took 46 transients a sample before and 37 after. Its figures and the trips of model and agree are bit for bit those of the old bisection except where a window edge and the old probe differ in the last bit (centre_mv 0.351562 against 0.351563 in sample 1). The 0.25 ns grid of the offset deck moved only the two model figures that come from a crossing time (integration_ps, and comparator_noise_uv through it) and the median SNDR in the fourth decimal.

The currents of conv changed with both the measurement and the steps. build/fine_conv is the conv run with the charge nodes and 0.1 ns steps everywhere, and build/new_conv the same with the grid. Both had a 1 Tohm resistor on the charge nodes in place of the `.ic`, which left the operating point's current (9.2 nA of supply, 15 pA of reference at tt) out of the integral. The difference between the two is unaffected by it.

| Run | Steps | Measurement | Supply current (uA) | Reference current (uA) | power_uw |
|---|---|---|---|---|---|
| build/base_conv | at most 0.1 ns | trapezoidal mean | -7.9815 | -2.2185 | 17.029 |
| build/fine_conv | at most 0.1 ns | charge nodes with 1 Tohm | -8.0010 | -2.2172 | 17.062 |
| build/new_conv | the grid | charge nodes with 1 Tohm | -8.0268 | -2.2174 | 17.109 |
| build/ic_conv | the grid | charge nodes with `.ic` | -8.0360 | -2.2174 | 17.126 |

The reference current holds within 0.06 % through both changes. The supply current rose by 0.24 % with the measurement, by 0.32 % with the grid (fine_conv against new_conv) and by 0.12 % with the operating point's current, 0.68 % in all, which moves power_uw by 0.57 % (the limit is 25 uW). The grid's share is about as large as the resolution of the old supply figure. A largest step of 0.5 ns outside the windows, which would show whether the supply charge follows the step there, has not been run.

The power bench shows the same pattern: its VREF power held within 0.06 %, the vdd power of the switching blocks rose by 0.2 to 0.7 %, and the small power with rst_n low (a window of 95 ns) rose by 2.4 %.

The conv benches at ss_cold and ff_hot (build/new_conv_ss_cold, build/new_conv_ff_hot, the grid with the 1 Tohm nodes) ran to the end and read every code exactly with cal_cycles 20.

## Whole CI

With every change above, `signoff sim signoff/altshift.toml offset model agree power --corner tt,ss_cold,ff_hot --out build/after -j 8` at commit 48a1e64, alone on the machine, took 12416 s of user time in 32.8 min. The offset bench's 60 samples took 18.8 min of it on eight workers, about 140 s a sample. One sample alone on an idle machine takes about 90 s (`signoff sim signoff/altshift.toml offset --corner tt --samples 2 -j 2`, build/prof_offset), so a fully loaded machine stretches each transient by about half.

The offset bench runs 120 samples in CI (20 at each of three corners in both configurations), about 280 CPU-minutes at full load, and the rest of CI adds about 120 CPU-minutes (agree, conv, model, startup and trim at three corners, the faults, trim_match, the array's benches and the flow). That is about 50 minutes on 8 cores however the sign-offs share them, so CI on this machine stays above 30 minutes.

`bash .ci/run` on a clean clone of commit 370151a with ../shared beside it and an empty HOME took 65 min 20 s of wall time and 25260 s of user time, and ended with SIGNOFF PASS in all three configurations. The converter's sign-off on 5 cores set the length: its rows took 3277 s and its faults 614 s. The comparator's rows took 3052 s on 3 cores after the array's sign-off. The 421 CPU-minutes would take 53 minutes on 8 cores with no idle core.

`bash .ci/run` on a clean clone of commit 33daa67, which differs from 370151a only in documents, comments and the trim bench's fallback, with ../shared beside it and an empty HOME, took 28 min 28 s of wall time (its user time was not recorded) and ended with SIGNOFF PASS in all three configurations. The converter's rows took 1351 s and its faults 329 s, and the comparator's rows 1166 s. An offset sample of the converter's configuration took about 45 s of wall time (tt sample 1, from its command files' times), against about 140 s in the run at 370151a. The same benches, samples and corners ran in both, so the wall time follows the machine's speed and load, and the 30-minute budget was met in the faster run by 92 s.

A transient of the offset deck spends about 70 % of its time points before the first evaluation (0 to 90 ns of a 100 ns run: the reset, the top plate's release and the enable), and that prefix is the same for every probe of one code and load. ngspice's snsave stores the state at a stop point (85 ns in a copy of a tt sample's deck), but snload reads the whole circuit again (1.9 s, more than the 1.4 s of a whole 100 ns transient), and an `alter` of vinn between snload and resume did not change the decision even at 20 mV, so the prefix is still simulated for every probe. Applying the input difference after the prefix would also change the circuit that the bench measures, because inn couples into the floating top plate, and it has not been tried.
