# Bootstrap design failures

Each entry was met while bringing up altshift_bootstrap on benches/bootstrap.sp.

## Timestep too small at the first closing

The first version stopped with "timestep too small" at the first ph edge when the maximum step was 20 ps, and with a 1 ns step the cascode node between m7 and m10 of the reset booster rose to 3.7 V, above both of its neighbours. The cause was ngspice's default charge tolerance (chgtol = 1e-14 C), which is 10 mV on a 1 fF node. The benches set `.options method=gear chgtol=1e-16`. The same node then sat at 1.73 V at ff_hot, and results with a 100 ps and a 20 ps step agreed to 1 mV.

## Reset and shift droop at ff_hot

g_rst and g_shift fell by 62 mV over 1.1 us at ff_hot, above the 50 mV allowed for calibration. About 5.6 nA leaked from the boosted top through m3 (W 0.42, L 0.15, zero gate-source voltage, 0.8 V across it). m3 was lengthened to L 0.5 um, and the droop fell to 3.5 mV at ff_hot.

## Capacitor bottom below vss at the kick

With the bottom cleared only by m4 on the first delay stage, the bottom floated between m4 turning off and mi turning on. When the kick turned m8 on, the capacitor shared its charge with the gate as a floating battery and pulled the bottom to -0.69 V. Up to 2.5 V stood across mk and m5, and charge was lost through the forward-biased junctions. A second clear device (m4h) on the last delay stage now holds the bottom until the gate is up. With a 2 x 2 um capacitor on pass, the charge of pass itself then lifted the bottom by 0.2 V at the kick, so m4h is W 2 um and mk is L 0.5 um.

## Pass and bottom below vss at turn-off

Two orders of the falling edge failed. With the kick released early and pass left floating, the falling gate coupled pass to about -0.5 V (2.3 V across m5). With the kick held while the gate discharged, m8 drained the capacitor into the discharge path and dragged the floating bottom to -0.6 V. Gate discharge, bottom clear and pass pull-up now start together, so top falls by the input voltage and m8 turns off. The capacitor keeps its charge, and the booster power at tt fell from 1.45 uW to 0.66 uW.

## Unequal start of the first frame

The first closing from discharged capacitors came out 21 mV below a steady closing. The testbench had left the top plate floating near 0 V until rst first closed, so the plates started that frame at 0.83 V rather than at vss, and the input node dipped less. The bench now starts the top plate at vcm and closes rst again before the drivers preset the plates, as a conversion would leave them. The shortfall is now below 0.1 mV.

## Node shadowed in the testbench

A control-block vector named top replaced the node voltage v(top) for the rest of the run, which made the reset-switch stress read 2.59 V. The vectors are now named cap_top and cap_bottom.

## Oxide overstress at the closings

oxide_max_v read 1.892, 1.679 and 2.101 V at tt, ss_cold and ff_hot (build/run_bootstrap_tt_before, build/run_bootstrap_ss_cold_before and build/run_bootstrap_ff_hot_before). The maxima fall in the window of each rising edge in which the boosted gate and pass float, which the design note describes. Three changes that hold both nodes through that window were simulated. Each ran in a copy of the signoff deck of its corner with the candidate cell and a probe of every pair (build/probe_bootstrap/a1, a2 and a3). The copies reproduce the testbench's oxide_max_v within 0.6 mV. None brought the margin to 0 or above, so the cell was left as it was.

1. m10 was driven by NAND(control, d4) with L = 1 um NMOS, so the gate discharge held until after the kick. m5 was moved to kick, and mk discharged pass to vss through a new NMOS on d5 instead of into bot. d4 rises about 1 ns after the kick, and m10 fought m8 for that long. boost_v fell to 1.104 V at tt, bot reached -0.30 V, and oxide_max_v rose.
2. As the first, but m10 was driven by NAND(control, NAND(pass, d5)), which releases the discharge once pass has fallen through the logic threshold and m8 is already on. mk was shortened to L 0.15 um, and a PMOS dummy on d3 at pass cancelled the kick edge. The floating window closed, and the pairs of the boosted gates came within 12 mV of vdd on the closings and 28 mV at the input step. The maximum moved to kick in the sampling booster at tt and ff_hot. At tt kick overshot vdd on the falling edge of ph with the input, pass and bot at 0 V, and at ff_hot the faster kick pulled bot 57 mV below vss. At ss_cold the maximum was d1 against mid and bot on the rising edge of rst. The reset boost fell to 0.86 of vdd at ff_hot, and the last crossing of 0.3 mV at tt moved out to the switching of the driver input d at 2600 ns.
3. As the second, with m7 and m10 of the sampling booster at W 2 um and a 2 x 2 um MIM capacitor on d1, d2 and kick of each booster. The dip of the held sampling gate at the input step halved to 13 mV and the d1 overshoot fell to 17 mV, but the slower kick let pass fall to -0.23 V in the sampling booster. Only tt was run.

| Figure | 1, tt | 1, ss_cold | 2, tt | 2, ss_cold | 2, ff_hot | 3, tt |
|---|---|---|---|---|---|---|
| track_err_mv | 0.036 | 0.0002 | 0.0002 | 0.0002 | 0.067 | 0.001 |
| track_settle_ns | 68.9 | 32.1 | 68.9 | 20.1 | 68.9 | 68.9 |
| vgs_max_v | 1.239 | 1.157 | 1.424 | 1.302 | 1.638 | 1.397 |
| oxide_max_v | 2.094 | 1.896 | 1.842 | 1.664 | 2.045 | 2.030 |
| oxide margin (mV) | -294 | -296 | -41.7 | -63.9 | -44.6 | -230 |
| boost_v | 1.104 | 1.082 | 1.341 | 1.228 | 1.436 | 1.312 |
| g_rst_v | 2.016 | 2.022 | 2.488 | 2.332 | 2.623 | 2.485 |
| g_shift_v | 2.031 | 2.035 | 2.511 | 2.350 | 2.654 | 2.509 |
| first_close_v | 1.104 | 1.082 | 1.341 | 1.228 | 1.436 | 1.312 |
| first_short_mv | -0.04 | 0.12 | 0.02 | -0.15 | 0.05 | -0.22 |
| droop_mv | 0.63 | 1.58 | 0.60 | 0.46 | 1.53 | 0.60 |
| boost_uw | 1.05 | 0.77 | 0.74 | 0.55 | 1.76 | 1.02 |
