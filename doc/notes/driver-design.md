# Bottom-plate driver

altshift_driver connects one bottom plate to vref through a pfet_01v8_lvt, to vss through an nfet_01v8, or to neither. One design serves all twelve plates and is sized for B32. It holds no static current path, so its idle current is junction and subthreshold leakage only.

## Ports

| Port | Direction | Description |
|---|---|---|
| bot | output | bottom plate |
| vref | supply | reference, source and n-well of the vref switch |
| hiz | input | high: both switches off |
| d | input | with hiz low, high selects vref and low selects vss |
| vdd, vss | supply | logic supply and ground |

hiz and d each drive one inverter, so the sequencer's dac_bridge outputs see gates only.

## Circuit

The vref switch gate is a three-input NAND of d, not hiz, and a sensor that reports the vss switch off. The vss switch gate is a three-input NOR of d, hiz, and a sensor that reports the vref switch on. Each switch can therefore turn on only after the other one has been seen off, which gives break-before-make on every transition, including those through high impedance.

The sensors are skewed inverters with one long (L = 0.5 um) device. The vss-off sensor rises only once the NMOS gate is well below its threshold, and the vref-on sensor falls only once the PMOS gate is close to vdd. An unskewed inverter switches near vdd/2, where the NMOS is still conducting at ff_hot.

The vref switch has its n-well on vref. A well on vdd would add body effect and cost most of the lvt device's overdrive at ss_cold. A floating plate coupled a little above vref by the top plate stays far short of forward-biasing the drain junction.

| Device | Size (um) | Reason |
|---|---|---|
| vref switch, pfet_01v8_lvt | W 3, L 0.35 | settles B32 in 10.4 ns at ss_cold against 15.4 ns for W 2, for about 5 fJ more per transition |
| vss switch, nfet_01v8 | W 1, L 0.15 | 0.86 kohm at ss_cold, already faster than the vref side |
| NAND pull-downs, NOR pull-ups | W 0.42 | with the shorter sensor devices, cut the transition energy at tt from 66 to 53 fJ (from W 0.84 and L 1) with no settling loss |
| sensor weak devices | W 0.42, L 0.5 | sets the skew |
| all other logic | W 0.42, L 0.15 | minimum |

## Testbench

benches/driver.sp loads the driver with 32 unit MIM capacitors (3 x 3 um) from bot to a top plate, and 33 more units from top to vss, so the top plate sees about 1.3 pF to ac ground. The top plate is held at vcm only by 1 Tohm. vref comes from the pin through 50 ohm with 10 pF to ground, and hiz and d through 100 ohm with 0.2 ns edges. Three transitions are measured: vss to vref, vref to vss, and high impedance to vref.

| Figure | Meaning |
|---|---|
| tau_ns | worst time constant of the top plate, from 10 % to 1 % of the step |
| settle_ns | worst time from the d or hiz edge until the top plate stays within 0.3 mV of its final value |
| err31_mv | worst top-plate error 31 ns after the edge |
| overlap_fc | worst charge carried by both switches at once in a transition (the smaller of the two channel currents, integrated over 11 ns) |
| energy_fj | worst vdd energy of one transition, over 61 ns |
| qref_rise_fc, qref_fall_fc | charge drawn from the vref pin by a rise and by a fall |
| idle_na | vdd current with bot held at vref |

## Results

Schematic, `signoff sim signoff/altshift.toml driver --corner tt,ss_cold,ff_hot`. One run takes 4 s of ngspice CPU time.

| Corner | tau_ns | settle_ns | err31_mv | overlap_fc | energy_fj | qref_rise_fc | qref_fall_fc | idle_na |
|---|---|---|---|---|---|---|---|---|
| tt | 0.85 | 7.8 | 0.0002 | 1.1e-6 | 53 | 398 | -4.2 | 0.09 |
| ss_cold | 1.07 | 10.4 | 0.0002 | 1.4e-10 | 39 | 467 | -3.2 | 0.02 |
| ff_hot | 0.74 | 6.4 | 0.00006 | 0.0009 | 95 | 337 | -5.2 | 79 |

The time constant is at most 1.07 ns against the 3.7 ns budget. The B32 step is slew-limited for its first 1 to 2 ns, so settle_ns rather than tau_ns is the figure to compare with the 31 ns half cycle. The overlap charge is leakage, far below the 398 fC that the load itself takes from vref. The fall draws a few fC back into vref through the switch's gate-source overlap.

Two crossings were run with the same bench. ss_cold at 125 C gave tau 1.26 ns and settle 11.4 ns, and ff_hot at 1.6 V gave tau 0.74 ns, settle 6.6 ns and overlap 0.04 fC. Every crossing of the ranges is in doc/notes/corner-crossings.md.

## Power

The power row is judged at tt. At 53 fJ per transition, twelve drivers making three transitions each per conversion draw about 1.9 uW at 1 MS/s, inside the 3 uW budget. The transition count is an estimate, and the whole-converter bench gives the real figure. At ff_hot the leakage of twelve drivers alone is about 1 uA, which is 2 uW at 2.0 V.
