# altshift_comparator

The comparator is an NMOS-input StrongARM latch with a 5-bit capacitive offset trim on its integration nodes and an SR latch on its output. It compares the array's top plate (inp) against vcm (inn), evaluates while clk is low and en is high, and resets otherwise. dout is high when inp is above inn and holds the last decision from the moment the latch resolves until the next evaluation, so the sequencer can read it at the rising clock edge while the latch resets.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp | input | array top plate |
| inn | input | vcm reference |
| clk | input | 16 MHz clock, evaluation while low |
| en | input | evaluation enable, must change after the rising clock edge |
| t0 to t4 | input | trim code, t4 is the MSB, 0 to 31, reset value 16 |
| dout | output | decision, high when inp is above inn |
| vdd, vss | supply | |

clk, en and t0 to t4 drive only transistor gates inside the cell. The trim code raises the trip point (the difference inp - inn at which dout changes) as it rises. When dout is 1 with both inputs at vcm, the trip is below zero and the code must go up.

## Circuit

clk is inverted and gated with en in a NAND, and an inverter of 2 / 4 um drives eval. eval turns on the tail, releases the precharge devices and drives the kick cancellation devices. Precharge devices hold both integration nodes, both regeneration nodes and the tail at vdd while eval is low. The tail is precharged as well, because a floating tail drifted with the idle time and made the kick depend on the clock history.

Each regeneration node drives an inverter, and the two inverters set and reset a NOR SR latch. Both inverters are in the same state at every decision, so the latch's state never loads one side more than the other. An output buffer drives dout. In the operating point the SR latch sits at its metastable point, and dout is defined only after the first evaluation.

### Cgd neutralisation

A device of half the pair's width at minimum length, with drain and source joined, is connected from each input to the opposite integration node. Its gate capacitance with the channel off matches the pair's gate-drain overlap in saturation (1.97 fF against 1.97 fF for an 8 um wide pair in an ac run at tt, so 1.0 fF for the 4 um pair). A MOS device is used because a kit MIM cap cannot be made this small, and because its overlap tracks the pair's overlap over process.

### Kick cancellation

When eval rises, the pair's channel forms and takes its charge from the inputs, and the falling integration nodes pull the inputs further through Cgd and the neutralisation devices. On a floating top plate this charge is an offset. A device on each input, with its gate on the input and its drain and source on eval, has an inverted channel while eval is low. The channel vanishes as eval rises and returns about the charge that the pair takes. The width (4.4 um at 1 um length) was set with the real array as the load. The array's shift switch has enough resistance that the comparator sees mostly the small side during a decision, so a pure capacitor load gives a different balance.

### Trim

The trim switches MOS varactors on int_p, the integration node of the inp side. A unit is an nfet_01v8 of 0.42 / 0.33 um with its gate on the node and drain and source joined on a driver output. With the driver low the channel is inverted, and with the driver high it cannot form. At the first length of 0.3 um the unit added 1.12 fF and 0.37 fF in these states (ac at tt). Bit k switches 2^k units, built from a binary hierarchy of unit subcircuits so that every unit is its own device. The drivers are inverters whose width scales with the bank (0.42 um per unit), so the channel current of every unit sees the same driver bounce. The smallest kit MIM cap is more than ten times the unit's 0.75 fF swing, which is why MOS varactors are used.

The unit was 0.3 um long until the array was drawn. With every bench on the extracted array, the 20 mismatch samples of the offset bench gave a trim_cover of 1.03 at ss_cold (mean plus 3 sigma of the pre-trim offset over the reach on its side), where the limit is 1. The unit was lengthened to 0.33 um, which widens the reach and the step by about 10 % (reach 8.9 mV up and 10.4 mV down at ss_cold, largest step 1.18 mV at ff_hot, `signoff sim signoff/altshift.toml trim`), and trim_cover is 0.94 in `signoff run signoff/altshift.toml`.

int_n carries the same banks and drivers with their inputs tied to code 16. At code 16 both sides are identical, and each code step adds or removes one unit on int_p. More capacitance on int_p slows the inp side, so the trip rises with the code. The code reaches 15 steps up and 16 steps down.

The fixed integration load is a MOS capacitor of 4 / 2 um on each node. A MOS capacitor is used instead of a MIM cap because it tracks the varactors. The step follows the pair's overdrive over the node capacitance, and a MIM load, high at ss_cold and low at ff_hot, widens the spread. In the first cut (strong tail) the step at ff_hot was 2.0 times that at ss_cold with a MIM load and 1.85 times with a MOS load. The weak tail brought it to 1.6.

### Residual centring

The trim search keeps a bit when dout is 1, so it stops on the highest code whose trip is still below the top plate's level after its reset, and the residual against that level lies between minus one step and zero. altshift_centre moves it up by about half a step in conversion. The cell is an nfet_01v8 of 0.42 / 0.2 um with its gate on top and its drain and source on hiz_large, placed in altshift_core. hiz_large is low through the whole trim search, rises while the top plate is reset, and falls at the join of every conversion. When it falls the channel forms, and the charge that it draws, with the overlap charge of the 1.6 to 2.0 V swing, pulls the floating top plate down by about half a trim step. Both terms scale with the supply and the threshold much as the trim step does, because the step follows the pair's overdrive. In a development deck (array, bootstrap, comparator in reset, hiz falling 31 ns after the reset release) the varactor moved top by -0.38, -0.27 and -0.54 mV at tt, ss_cold and ff_hot, against half the largest trim step of 0.41, 0.31 and 0.51 mV.

The offset bench measures the residual both ways on every mismatch sample (`signoff sim signoff/altshift.toml offset --corner CORNER --samples 20`, reltol = 1e-5). search_mv is the residual as the search leaves it, residual_mv the residual in conversion.

| Figure, 20 samples | tt | ss_cold | ff_hot |
|---|---|---|---|
| largest trim step (mV), trim bench | 0.83 | 0.63 | 1.02 |
| search_mv, range (mV) | -0.77 to 0.00 | -0.54 to -0.03 | -0.93 to 0.00 |
| centre_mv, range (mV) | 0.35 to 0.40 | 0.26 to 0.30 | 0.49 to 0.59 |
| residual_mv, range (mV) | -0.37 to 0.36 | -0.28 to 0.23 | -0.39 to 0.54 |
| post_mv, worst (mV) | 0.37 | 0.28 | 0.54 |

The worst residual falls from 0.93 to 0.45 of the largest step at tt, from 0.86 to 0.45 at ss_cold and from 0.91 to 0.53 at ff_hot.

A half trim unit on int_p, switched on after cal_done, would track the step more closely, but it needs a control port on the comparator and cal_done in the core. The varactor uses a signal that the core already has, and it moves top only in conversion.

## Sizes

| Device | W / L (um) | Reason |
|---|---|---|
| xin_p, xin_n | 4 / 2 | 8 um2 for 1.9 mV of threshold-mismatch sigma; the narrow device halves Cgd and with it the kick from the integration nodes |
| xtail | 0.42 / 0.5 | a weak tail lowers the pair's overdrive, which sets the noise for a given trim step |
| xpre_t | 0.42 / 0.15 pfet | precharges the tail so that every kick starts from the same state |
| xkick_p, xkick_n | 4.4 / 1 | cancels the pair's kick on the joined array at all three corners |
| xneu_p, xneu_n | 2 / 0.15 | matches the pair's 1.0 fF gate-drain overlap |
| xload_p, xload_n | 4 / 2 | sets the trim step between 0.5 and 1.0 mV from ss_cold to ff_hot |
| xcap (trim unit) | 0.42 / 0.33 | the reach at ss_cold on the drawn array; the noise for a given step falls with the unit's swing |
| xreg_* | 1.5 / 0.15 | regeneration, fast enough at ss_cold |
| xpre_* | 1 / 0.15 pfet | precharge within the half cycle |
| xsel_*, xref_* | 0.42 um per unit | equal driver bounce per unit |
| xeval_n, xeval_p | 2 / 0.15, 4 / 0.15 | eval drives the tail, five precharge devices and two 4.4 um cancellation devices |

Every transistor has its junction areas and perimeters (0.29 um diffusion length). The estimated loads of the drawing are kept in cells/altshift_comparator.loads.spice, which every simulation of the schematic places inside the cell and LVS never reads (doc/notes/comparator-layout.md, Estimated loads).

## Results

Figures from `signoff sim signoff/altshift.toml trim --corner CORNER` (schematic, nominal devices). The trim bench drives inp through 1 kohm with 1.3 pF of MIM capacitance and inn at vcm through 50 ohm with 10 pF.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| step_mv, largest step | 0.827 | 0.630 | 1.023 |
| step_min_mv, smallest step | 0.673 | 0.520 | 0.848 |
| reach_up_mv, code 16 to 31 | 10.65 | 8.15 | 13.27 |
| reach_down_mv, code 16 to 0 | 12.46 | 9.51 | 15.52 |
| trip16_mv | 0.30 | 0.21 | 0.43 |
| wall time of the run (s) | 35 | 31 | 33 |

The comparator's noise is estimated by the model bench (benches/model.py, see doc/notes/model-converter.md), because ngspice's devices are silent in a transient. The comparator is held at the start of evaluation, .noise gives the input-referred density, and the density is weighted by the squared sinc response of the integration time measured on the array. The latch's own noise after the integration is not included. `signoff sim signoff/altshift.toml model --corner CORNER` gives 214, 167 and 282 uV rms at tt, ss_cold and ff_hot, above the 0.25 mV budget at ff_hot.

In plain ngspice runs of a development deck (clk through 100 ohm with 0.5 ns edges), a 0.12 mV input resolved 14.7 ns after the falling clock edge at ss_cold and 1.6 V, within the 31 ns half cycle. The same deck gave 10.1 uW at tt and 1.8 V for 11 evaluations and 16 clock cycles in 1 us, above the 7 uW budget. The switched integration load and the kick cancellation devices take most of it.

## Offset bench

benches/offset.py measures the offset of one mismatch sample on the real array with the sequencer's trim search. It runs one ngspice process in pipe mode, so every transient of the sample shares one mismatch draw, and altshift/offset.py holds the search and the figures.

The array (altshift_cdac) with altshift_centre on top sits at mid-scale with B32 on the vref pin, every other bottom plate on vss, and shift closed through the real boosted switch from altshift_bootstrap. Every comparison starts from the operating point. shift rises at 1 ns and rst at 2 ns, rst falls with the falling clock edge at 31.25 ns, en rises 1 ns after the next rising edge, and the comparator evaluates at the falling edge after that. dout is read 0.5 ns before the following rising edge. The input difference is applied on inn, which has its own vcm source through 50 ohm with 10 pF, while the array resets to the vcm pin.

| Figure | Meaning |
|---|---|
| pre_mv | trip at code 16, signed |
| search_mv | trip at the code that the search reaches, as the search sees it (hiz_large low), signed |
| residual_mv | trip at that code in conversion, with hiz_large falling 1 ns after the rising edge before the evaluation as at the join, signed |
| post_mv | absolute value of residual_mv |
| centre_mv | residual_mv - search_mv, the move of the centring varactor |
| cover | pre_mv over the reach on the side that it needs: trip(31) - trip(16) when negative, trip(16) - trip(0) when positive |
| small_mv | trip at code 16 on the isolated small side |
| trim_code | code that the search reaches |

The search starts from code 16 and decides bits 4 to 0, each by a majority of three comparisons after one reset release, with both inputs at vcm. dout = 1 keeps the trial bit. For small_mv the reset is released with shift closed and shift opens at the next falling edge, as in a conversion, so the figure includes the shift switch's release.

Trip points are bisections: 10 steps over plus or minus 32 mV at code 16, 8 steps over 24 mV on the needed side, 7 steps over 6 mV around the final code's predicted trip and again around that trip in conversion (each widened when it misses), and 9 steps over plus or minus 48 mV for the small side, with hiz_large high as on the small side of a conversion. A trip on the edge of its window, a missing or garbled value, an unclean dout level or any ngspice error stops the bench with a non-zero exit. The runs use reltol = 1e-5 and a 0.1 ns step held through each evaluation.
