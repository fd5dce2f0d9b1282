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
