# Low reading at ss_cold

At ss_cold the transistors read one code low at most of the eight inputs (2, 130, 249, 508, 514, 699 and 892 for the centres of 3 to 893 in `signoff sim signoff/altshift.toml agree --corner ss_cold`), while the model read every code right with the same trim code. The cause was the start-up trim, which sampled its top plate 0.49 mV lower than every conversion does, so the trimmed trip point sat 0.49 mV too low for the conversions. The array is now held at vcm while rst_n is low (altshift_hold), and both resets leave the top plate at the same level.

## Cause

The trim search compares top against vcm after one release of the top-plate reset, so it trims the trip point against the reset pedestal that this release leaves on top. A conversion releases the same reset at its sampling instant, and the pedestal cancels as long as both releases leave the same level. They did not. The sequencer holds rst high for half a clock cycle (31 ns) before the trim, against 3.5 cycles in a conversion, and before the trim the top plates sit at 0 V, since nothing has reset them since power-up. At ss_cold the reset and shift switches do not bring the 1.3 pF joined top plate from 0 V to vcm in 31 ns. Top was still 0.20 mV low on the small side when rst fell, and the large top plate behind the shift switch was lower still, so top settled 1.06 mV below vcm after the release, against 0.56 mV in a conversion.

The shortest runs that showed it were the frame bench (`signoff sim signoff/altshift.toml frame --corner ss_cold`), which prints top before every vote of the trim and after every sampling instant, and a copy of its circuit run to 2.4 us with top, rst, shift and the boosted gates saved (a development deck, not kept).

| Run at ss_cold | top before the trim's first vote (mV) | top after a sampling instant (mV) | trim code | codes at inputs 131, 700 |
|---|---|---|---|---|
| frame, before the change | -1.054 | -0.563 | 14 | 130, 699 |
| frame, with altshift_hold | -0.572 | -0.563 | 15 | 131, 700 |

The same copy of the circuit before the change gave the pedestal of the trim and of a conversion at the other corners. The difference is small there, because the switches settle the top plate within the half cycle.

| Corner | trim pedestal (mV) | conversion pedestal (mV) | difference (mV) |
|---|---|---|---|
| tt | -0.864 | -0.782 | -0.08 |
| ss_cold | -1.057 | -0.564 | -0.49 |
| ff_hot | -1.100 | -1.066 | -0.04 |

A development deck of altshift_core with ideal controls reproduced it. With a reset of 150 ns the top plate was within 0.01 uV of vcm before the release and 0.57 mV below it after the release. With a reset of 31 ns that starts with the top plates at 0 V, top was 1.11 mV low before the release and 1.86 mV low after it.

The other suspects did not account for the shift. The shift switch's charge (-2.20 mV on the small side when it opens) returns when it closes: on the joined array after the shift, top lay 0.55 mV below its ideal level at code 132 of input 131, which is the conversion pedestal alone. The comparator's kick is the same in the trim and in the joined search, and top moved by less than 0.03 mV over the fifteen votes of the trim.

## Fix

altshift_hold closes the array's reset and shift switches while rst_n is low (rst_held = rst or not rst_n, shift_held = shift or not rst_n), so the top plates wait for the trim at vcm. When rst_n rises, the switches open and the boost capacitors recharge for the two cycles of the reset synchroniser, and the trim's half-cycle reset then only has to settle the few millivolts that the release of the hold and the opening of the shift switch leave on the top plates. The gates sit between the sequencer and altshift_bootstrap, so the sequencer is unchanged, and a conversion sees rst and shift one gate delay later.

A longer trim reset in the sequencer would give much the same result. The sequencer now holds rst for 1.5 cycles in the calibration (doc/notes/calibration-reset.md), which the start-up at ss and 125 C needs, and the hold stays useful with it, because it keeps the trim independent of the level at which the top plate comes out of power-up.

## Results with the hold

`signoff sim signoff/altshift.toml conv --corner ss_cold` now reads all eight inputs right (err_lsb 0, 19 cycles to cal_done, 10.06 uW), and `startup --corner ss_cold` reads 509 and 515 right after the supply ramp (err_lsb 0, 19 cycles). A copy of the conversion bench at ss_cold with eight further inputs, the centres of codes 37, 199, 333, 448, 600, 777, 901 and 990, read every one of them right (a development deck, not kept). The frame bench at tt and ff_hot gives a trim pedestal of -0.795 and -1.092 mV against -0.782 and -1.072 mV after a sampling instant.
