# Calibration reset after power-up at ss_hot

## Failure

At the crossing ss_hot (ss, 1.6 V, 125 C, high R and C) the start-up bench converted inputs 509 and 515 as 505 and 511, so err_lsb was 4 against the startup_conversion limit of 3 LSB. The trim search ended at code 10, where every other corner ends at 14 or 15. cal_cycles was 19. The run was `make crossings BENCHES=startup`, which ran `signoff sim benches/crossings.toml startup --corner ss_hot --out build/crossings/startup_ss_hot -j 1` (copied to build/crossings-first/startup_ss_hot). The rerun with the clock load of doc/notes/startup-timestep.md gave the same figures.

## Cause

The sequencer holds rst for half a clock cycle in the calibration (from a rising edge to the next falling edge), while a conversion holds it for 3.5 cycles. In a conversion the MSB drivers are at high impedance during the reset, so the bottom plates follow the top plate and the reset only charges parasitics. In the calibration the DAC is at mid-scale with every driver on, so the reset has to charge the whole array (about 1.3 pF) through the reset switch and, for topl, the shift switch in series. After the supply ramp the top plate starts at 0.02 V, 876 mV below vcm.

A copy of the ss_hot run deck with the top plate, topl, b_b32, g_rst and the comparator's nodes saved (plain ngspice in build/debug/startup_ss_hot) shows the top plate approaching vcm with a time constant of 7.1 ns. rst falls 31 ns after it rose, with the top plate still 2.6 mV below vcm and B32 3 mV above vref, and the plate settles 4.37 mV below vcm once B32 has recovered. The trim search then balances the comparator at that level. The same deck at -40 C (build/debug/startup_ss_cold, which is the ss_cold corner) gives a time constant of 4.8 ns, a release level of -1.05 mV and trim code 14, which is why the locked corners pass.

| Run (copy of the ss_hot deck) | Level after release (mV from vcm) | Trim code | cal_cycles |
|---|---|---|---|
| as built | -4.37 | 10 | 19 |
| both switches of all twelve drivers at twice their width | -2.79 | 12 | 19 |
| sequencer copy holding rst for 1.5 cycles in the calibration | -0.60 | 15 | 20 |
| sequencer copy holding rst for 3.5 cycles in the calibration | -0.60 | 15 | 22 |

The last two runs used copies of rtl/altshift_sequencer.sv (build/debug/rtl_reset1 and build/debug/rtl_longreset) with rst_cut and the release of rst_rise moved one or three cycles later and CAL_COMPARE raised to match, each built with vlnggen into its own library. The 1.5-cycle copy ran on the deck with the clock load and converted 509 and 515 exactly (err_lsb 0). The 3.5-cycle copy ran before the clock load was added and stopped with "timestep too small" at 3.625 us, after cal_done, so it gives no codes.

## Fix

The drivers carry about a third of the time constant, and doubling them still leaves code 12. The boosted gate g_rst already sits about 0.95 VDD above vcm, and a higher boost would overstress the oxide. Wider reset and shift switches would also do it, but by an estimate from the time constant (not simulated) they must be about 2.5 times wider, which adds channel charge on the small side.

The mend is in the sequencer. rtl/altshift_sequencer.sv now holds rst for 1.5 cycles in the calibration (CAL_RESET_END = 2, CAL_COMPARE = 3), 94 ns or 13 time constants at ss_hot, so cal_done comes one cycle later (20 cycles, against the 40-cycle limit). With it, `signoff sim benches/crossings.toml startup --corner ss_hot` converts 509 and 515 exactly (err_lsb 0, trim code 15, cal_cycles 20), and `make rtl-test` passes (505 checks). The other crossings and the locked corners were rerun with the mend (doc/notes/corner-crossings.md and the sign-off run).
