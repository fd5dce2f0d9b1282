# Whole-converter transient

## Timestep too small at the corners

With ngspice's default trapezoidal integration, the conversion bench stopped at 2.53 us (ss_cold) and 2.56 us (ff_hot) with "timestep too small" on the clock source's branch. The same deck with `.options method=gear` ran to the end at both corners and at tt (`signoff sim signoff/altshift.toml conv --corner ss_cold` and `--corner ff_hot`). The deck keeps gear.

## Codes 17 to 21 LSB high

An early run at tt read every code 17 to 21 LSB high. The saved top-plate voltage showed a 20 mV drop on the floating array while the latch evaluated, and the trim search ran to code 0 without reaching the offset. The input pair's channel charge, drawn when the tail turns on, lands on the floating top plate but hardly moves `inn`, which sits on the 10 pF `vcm` pin. The comparator now returns that charge with gated MOS capacitors on both inputs (see "Kick cancellation" in `doc/notes/comparator-design.md`), and the next run at tt converted the eight inputs within 1 LSB.
