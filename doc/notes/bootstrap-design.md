# Bootstrap

altshift_bootstrap holds three clock-bootstrapped gate drivers of the same design and the seven sampling switches. The sampling booster lifts its gate to vin plus the stored capacitor voltage while ph is high. The reset and shift boosters do the same from vcm for g_rst and g_shift. Each booster charges a cap_mim_m3_1 to vdd while its control is low and places it between source and gate while the control is high, the classic technique of a clock-bootstrapped switch.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | input | converter input, source of the sampling switches |
| vcm | input | reference level of g_rst and g_shift |
| ph, rst, shift | input | booster controls, each seen by one inverter gate |
| g_rst, g_shift | output | boosted gates of the top-plate reset switch and of the shift switch with its dummy |
| b_s1, b_s2, b_s4, b_sx, b_b8, b_b16, b_b32 | inout | MSB-side bottom plates |
| vdd, vss | supply | |

## Booster

Each booster has a boost capacitor between node top and node bottom and the following devices.

| Device | Connection | Role |
|---|---|---|
| m3 (PMOS, well on top) | vdd to top, gate on the boosted gate | charges top to vdd while the gate is low |
| m8 (PMOS, well on top) | top to gate, gate on pass | connects the capacitor to the gate |
| m9, mk (NMOS) | pass to bottom, gates on the boosted gate and on kick | hold pass at bottom, so m8 sees exactly the capacitor voltage |
| m5 (PMOS) | vdd to pass | turns m8 off |
| mi (NMOS) | source to bottom, gate on the boosted gate | lifts the capacitor onto the source |
| m4, m4h (NMOS) | bottom to vss, gates on the first and last delay stages | clear the bottom |
| m7, m10 (NMOS) | gate to vss, m7 gate on vdd | discharge the gate, with m7 as the cascode that keeps m10 within vdd |

A five-stage delay chain (d1 to d5, the last three with L = 1 um) orders the edges.

| Edge | Order |
|---|---|
| control rises | m10 and m4 off (d1), m5 off (d2), kick turns m8 on (d3), m4h releases the bottom (d5), mi lifts the bottom to the source |
| control falls | kick off, m10 discharges the gate, m4 clears the bottom and m5 raises pass, all from d1 and d2 |

Two hazards fix this order. On the rising edge, a bottom released before the kick is dragged below vss when the capacitor first shares its charge with the gate, so m4h holds it until m8 is on. On the falling edge, a gate discharged while the bottom still floats drains the capacitor through m8 and again pulls the bottom below vss, so discharge, clear and pass pull-up start together. The capacitor then keeps its charge across the cycle and m3 only makes up what the gate took. m3 also clamps top to one threshold above a falling gate.

## Sizes

| Item | Sampling | Reset and shift | Reason |
|---|---|---|---|
| boost capacitor | 10 x 10 um | 7 x 7 um | boost of 0.72 to 0.78 of vdd (sampling, whose boost implies about 70 fF of gate and wire load) and 0.88 to 0.92 (reset, shift) over the corners |
| m3 | W 0.84, L 0.5 | W 0.42, L 0.5 | L 0.5 cuts the subthreshold leakage that sets the droop at ff_hot |
| m8 | W 1 | W 1 | W 2 charged the gate faster than m4h could hold the bottom |
| mi | W 0.42 | W 0.42 | small, so the momentary short from source to vss at turn-off draws little charge |
| m4, m4h | W 0.84, W 2 | W 0.42, W 2 | m4h absorbs the charge-sharing current at the kick |
| m7, m10 | W 1 | W 0.42 | the turn-off charge of m10 lands on the gate, which is small for reset and shift |
| mk | W 0.42, L 0.5 | W 0.42, L 0.5 | slow kick |
| pass capacitor | 2 x 2 um | 2 x 2 um | halves the coupling of the m5 gate edge onto pass |

The sampling switches are nfet_01v8 with L = 0.15 um and W = 0.42 um per unit capacitor (S1 and SX 0.42, S2 0.84, S4 1.68, B8 3.36, B16 6.72, B32 13.44), so every plate has the same switch time constant, estimated at 0.1 ns at ss_cold. The tracking time constant is therefore set by the 1 kohm source and the 1.28 pF array. The sampling gate carries an estimated 10 fF of wire load.

## Testbench

benches/bootstrap.sp drives vin from a source through 1 kohm, vcm and vref through 50 ohm with 10 pF, and the controls through 100 ohm with 0.2 ns edges. The seven plates carry 64 unit MIM capacitors to a top plate that is reset to vcm through an NMOS (W 4 um) on g_rst, with the shift switch (W 2 um) and its dummy (W 1 um) on g_shift as further load. Each plate has its own altshift_driver, which presets it to the far rail before a frame and is at high impedance while ph is high. The boost capacitors start discharged, with every control low for 100 ns. The first frame holds rst and shift high for 1.18 us. Four frames track 1.2 V from vss, 0 V from vref, 1.2 V from vss and 0.6 V from vref, with the conversion timing (ph for 281 ns from the falling edge of cycle 0, sampling at the falling edge of cycle 3).

| Figure | Meaning |
|---|---|
| track_err_mv | worst plate error against the source at the sampling instant, over the four frames |
| track_settle_ns | worst time from ph rising until a plate stays within 0.3 mV, 1.2 V frame |
| track_tau_ns | B32 time constant from 10 % to 1 % of the step, 1.2 V frame |
| vgs_max_v | largest sampling-gate voltage above the lower of vin and any plate, whole run |
| oxide_max_v | largest gate-source or gate-drain voltage of any device on a boosted node, and of the reset and shift loads, whole run |
| oxide_margin_mv | mean of v(vdd) less oxide_max_v, in mV (negative where a device is overstressed) |
| boost_v | sampling gate above vin in a steady frame at 1.2 V |
| g_rst_v, g_shift_v | boosted levels in steady frames |
| first_close_v | smallest boost of the three on the first closing from discharged capacitors |
| first_short_mv | largest shortfall of a first closing against the same booster in a steady frame |
| droop_mv | largest fall of g_rst or g_shift over 1.1 us |
| boost_uw | vdd power of the three boosters for one frame (one cycle of each control) at 1 MS/s |

## Results

Schematic, one corner a run, `signoff sim signoff/altshift.toml bootstrap --corner tt --out build/run_bootstrap_tt -j 1` and the same for ss_cold and ff_hot in build/run_bootstrap_ss_cold and build/run_bootstrap_ff_hot. One run takes 81 s of ngspice CPU time.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| track_err_mv | 0.0002 | 0.0002 | 0.065 |
| track_settle_ns | 15.7 | 19.7 | 68.9 |
| track_tau_ns | 1.78 | 2.17 | 1.51 |
| vgs_max_v | 1.435 | 1.316 | 1.638 |
| oxide_max_v | 1.892 | 1.679 | 2.101 |
| oxide_margin_mv | -91.5 | -79.4 | -100.5 |
| boost_v | 1.353 | 1.243 | 1.448 |
| g_rst_v | 2.525 | 2.368 | 2.668 |
| g_shift_v | 2.548 | 2.386 | 2.698 |
| first_close_v | 1.353 | 1.243 | 1.448 |
| first_short_mv | 0.02 | -0.02 | 0.05 |
| droop_mv | 0.60 | 0.46 | 1.53 |
| boost_uw | 0.66 | 0.49 | 1.42 |

At ff_hot the plates leak, so the error stays near 0.06 mV after about 69 ns and track_settle_ns reports the end of the approach to that level, well inside the 187 ns. Two crossings were run with the same bench. ff_hot at 1.6 V gave track_err_mv 0.079, boost_v 1.141, g_rst_v 2.313, oxide_max_v 1.691, droop_mv 1.41 and boost_uw 0.76. ss_cold at 125 C gave track_err_mv 0.0075, boost_v 1.236, g_rst_v 2.361, oxide_max_v 1.684 and droop_mv 0.94. Every crossing of the ranges is in doc/notes/corner-crossings.md.

## Open

oxide_max_v exceeds vdd at every corner. A copy of the deck that measures every pair on its own (build/probe_bootstrap, same stimulus, oxide_max_v within 0.6 mV of the testbench) placed the maxima as follows.

| Corner | Pair | Booster and edge | Levels at the maximum |
|---|---|---|---|
| tt | pass to gate (m8 and m9 gate-drain) | shift, first rising edge, 0.57 ns after it | pass 1.841 V, g_shift -0.051 V |
| ss_cold | kick to pass (mk gate-drain) | reset, rising edge at 1500 ns, 0.60 ns after it | kick -0.063 V, pass 1.617 V |
| ff_hot | pass to gate (m8 and m9 gate-drain) | shift, first rising edge, 0.47 ns after it | pass 2.052 V, g_shift -0.048 V |

At ss_cold the gate to top of the shift booster (m3 gate-source) reaches the same 1.680 V on the first rising edge, with top at 1.615 V and g_shift at -0.065 V. Steady closings reach 55 to 82 mV above vdd through the same pairs.

Every maximum falls in the window of the rising edge in which the boosted gate and pass both float, after the low-phase devices release and before the kick turns m8 on. m10 turns off on d1 with the gate at vss and leaves it 30 to 37 mV below vss. m5 turns off on d2 with pass at vdd, and its gate edge and then the kick edge through mk lift pass 17 to 52 mV above vdd. At ss_cold the gate edge of ska also pulls kick 63 mV below vss while skb alone holds it. In the first frame the array top falls by 77 mV (tt) as the drivers go to high impedance, and the switch overlaps carry about 15 mV of that onto the floating g_rst and g_shift.

Three changes that close this window were simulated (bootstrap-failures.md). None brought oxide_margin_mv to 0 at every corner, so the cell is unchanged. What remains after the window is closed comes from pairs that rest at exactly vdd. In the low phase the boosted gate, mid and bot sit at vss while d1, pass and top sit at vdd, and in a frame at 0 V the sampling booster holds pass and bot at vss with kick and d2 at vdd. Any edge then carries one side past the rail. The gate-drain capacitance of the inverters passes each control edge on, so d1, d2 and kick overshoot the rails by up to 43 mV at tt and 63 mV at ss_cold. The input step of the testbench (1.2 V in 0.5 ns at 700 ns, with ph low) pulls the held sampling gate 26 mV below vss through the switch overlaps. Stronger holding devices and larger node capacitance shrink these excursions but do not remove them. A margin at or above 0 needs the boosted gates and bottom plates to rest above vss, or a limit that allows a short excursion above vdd.

The delay stages with L = 1 um overshoot further. d3 and d5 reach 2.05 V at tt, 1.81 V at ss_cold and 2.31 V at ff_hot when their inputs rise, through the gate-drain capacitance of the long devices. d5 drives m4h, whose drain is the bottom plate, and d3 drives skb and skd. oxide_max_v does not include these pairs.

In steady state every device is within vdd, and vgs_max_v of the sampling switches stays at or below 0.82 of vdd.
