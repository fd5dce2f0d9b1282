# Start-up bench stopped at a clock edge

## Failure

At the crossing ff_cold (ff, 2.0 V, -40 C, low R and C) the start-up bench stopped at 1.9375 us with "Timestep too small; timestep = 1.25e-22: trouble with node vclock#branch", so neither startup row got a value. The run was `signoff sim benches/crossings.toml startup --corner ff_cold --out build/crossings/startup_ff_cold -j 1`.

## Cause

The failure is in the integration, not in the circuit. A copy of the run deck that saves the array, the boosted gates and the comparator (plain ngspice in build/debug/startup_ff_cold) shows every saved node still in the last 1.2 ns before the stop. The sequencer is in reset, en is low, and the transient had been taking its full 0.1 ns step up to the falling clock edge, where the step collapses. The same happened at 3.625 us, again on a falling clock edge, in a copy of the ss_hot deck with a changed sequencer (doc/notes/calibration-reset.md).

The clock reaches clk through 100 ohm and sees only the gate of the comparator's clock inverter, a few fF, because the sequencer's flip-flops run in d_cosim and have no pin capacitance. The node's time constant is under a picosecond against a 0.1 ns step.

| Copy of the ff_cold deck, run to 2.0 us | Result |
|---|---|
| as built | stops at 1.9375 us |
| clock delayed by 1 ps | stops at the same edge |
| 20 fF from clk to ground | runs to the end |
| maximum step 0.05 ns | runs to the end |

## Fix

benches/startup.sp puts 20 fF on clk, for the clock pins of the sequencer's flip-flops and the clock wire that d_cosim leaves out. The RC of 2 ps changes no edge that the bench measures. With it the bench ran to the end at all five crossings and at the three locked corners, and ff_cold converted 509 and 515 exactly with cal_cycles 19 (doc/notes/corner-crossings.md). At ss_cold the codes and trim code equal those of a copy without the load. benches/conv.sp drives clk the same way and was left unchanged, because its rows at the three locked corners run to the end.
