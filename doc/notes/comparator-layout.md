# Comparator layout

altshift_comparator is drawn by layout/altshift_comparator.tcl from the kit's generated nfet_01v8 and pfet_01v8 devices, placed without guard rings of their own in rows and wired on fixed metal2 tracks in the channels between the rows, with metal3 risers from channel to channel. The two halves are mirror images about a vertical axis. The inp side (inp, int_p, reg_p and the trim bank) lies west of it and the inn side east. The cell is 46.5 x 46.1 um. DRC is clean in the kit's KLayout deck and in Magic's full rules, and LVS matches (`signoff run signoff/altshift_comparator.toml`).

![Layout of altshift_comparator](../img/altshift_comparator.png)

| Row, south to north | Devices |
|---|---|
| P0, pfet | precharge of int_p, int_n and the tail |
| Q1, nfet | input quad, first row, the integration load pair and bit 4 of both trim banks |
| Q2, nfet | input quad, second row, the neutralisation pair and bits 0 to 3 of both trim banks |
| C, nfet | tail, eval inverter, kick cancellation pair, regeneration pair, set and reset inverters and the trim drivers |
| P1, pfet | the pfet halves of row C, and the precharge of reg_p and reg_n |
| P2 and L | clock gate on the axis, SR latch, and the output buffer at the east end |

## Matching

| Item | As drawn |
|---|---|
| input pair | a cross-coupled quad: row Q1 holds a finger of xin_p west of the axis and one of xin_n east of it, row Q2 the reverse, each finger 2/2 um, with a shorted dummy finger (every terminal on vss) at both ends of each row. Both centroids lie on the axis at the same height (the script prints them) |
| load, kick and neutralisation pairs | mirrored about the axis |
| regeneration and precharge devices | mirrored about the axis |
| trim banks | the int_p bank and the int_n balance bank are drawn by the same call with mirrored positions and nets, every unit its own finger of 0.42/0.33 um. The drivers are split into 1.68 um devices under each bank's riser |
| int_p, int_n, reg_p, reg_n | mirrored risers of equal length (int at 5.665 um from the axis, reg at 6.7 um). int_p and int_n cross the axis below the quad and swap tracks there, so each node runs its own side on the lower track. vss shields run on both sides of the reg pair's tracks |
| clock and eval | clk and the tail riser on the axis, the eval risers 1.0 um either side of it |
| taps | p-tap strips between the nfet rows and n-tap strips in the wells, strapped in metal1, joined by metal1 ladders on both edges (vss) and by straps to the n-taps (vdd) |

## Parasitics

Extracted by `signoff extract signoff/altshift_comparator.toml altshift_comparator`, the sum of every capacitor on the net; the extraction in `signoff run signoff/altshift.toml` at commit ad68851 gives the same totals:

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| int_p | 17.26 | vss 10.59, sel4 1.27, vdd 1.01, int_n 0.83, sel3 0.69 |
| int_n | 17.39 | vss 10.56, ref4 1.27, vdd 1.01, int_p 0.83, ref3 0.69 |
| reg_p | 10.67 | vss 3.10, reg_n 2.49, vdd 2.13, set 1.03, eval 0.48 |
| reg_n | 10.66 | vss 3.35, reg_p 2.49, vdd 2.13, rst 1.03, eval 0.48 |

About 8 to 10 fF of each integration node belongs to the generated devices themselves, mostly the poly heads and contacts of the 31 trim fingers, and the rest to the wiring. The couplings that move the trip point are those from nets that switch during a decision: about 8 mV of trip follows each femtofarad of difference between reg_p and reg_n to eval, and about 1.3 mV for each to pre_b. Both are equal on the final cell. reg_n's 0.25 fF more to vss is matched by reg_p's coupling to t3, which is static.

## Estimated loads

The schematic is simulated with the loads that the drawing is expected to add, kept in cells/altshift_comparator.loads.spice as the subcircuit altshift_comparator_loads (111 capacitors, each net to vss and to the neighbours that it couples to). altshift/loads.py places one instance of it inside altshift_comparator wherever the schematic is simulated: the schematic side of the trim bench, cells that a bench appends from their schematics (`with_schematics` in altshift/offset.py), and every command bench whose netlist holds the schematic, as with `signoff sim --schematic` or a configuration without the cell's layout key. LVS reads the schematic alone. The plain decks (benches/trim.sp, benches/conv.sp and the others) simulate the netlist that signoff gives them, so where such a deck runs the bare schematic it carries no loads; benches/array.sp includes the comparator's schematic for the array's own sign-off, without loads.

Each capacitor is the sum of two parts, given in its comment as devices plus wiring in fF:

- The generated devices' own capacitance. Every generated cell of the drawing was extracted by Magic on its own (hierarchical `extract all` of build/layout/altshift_comparator with `ext2spice hierarchy on` and `cthresh 0`), and each cell's capacitors were added to the nets that its instance connects.
- The wiring planned in layout/altshift_comparator.tcl: the metal2 track of each net over its span in each channel, the metal3 risers, the metal1 landings from the devices to their tracks and the metal1 gate bars, with the lengths that the script computes, times unit values that Magic extracts from lone test wires.

| Test structure, extracted alone | Value |
|---|---|
| metal2, 0.4 um wide, to substrate | 0.084 fF/um |
| metal2 to the neighbouring track at the 0.6 um pitch | 0.100 fF/um |
| metal2 to substrate, less for each side with a neighbour | 0.036 fF/um |
| metal3, 0.3 um wide, to substrate | 0.087 fF/um |
| metal3 to a parallel riser 0.7, 1.0, 1.5 or 2.0 um away | 0.093, 0.067, 0.046, 0.035 fF/um |
| metal1, 0.23 um wide, to substrate | 0.088 fF/um |
| metal3 over one metal2 track | 0.068 fF |

Couplings under 0.1 fF (0.02 fF among inp, inn, int_p, int_n, tail, eval, pre_b, reg_p and reg_n) are taken to vss at both ends. The estimate leaves out the vias, the supply straps and the wiring's coupling to the devices below it, so it lies 3 to 15 % under the extraction:

| Net | Estimate (fF) | Drawn, extracted (fF) |
|---|---|---|
| inp, inn | 7.20, 7.18 | 8.30, 8.29 |
| int_p, int_n | 16.29, 16.48 | 17.26, 17.39 |
| eval | 20.18 | 20.79 |
| pre_b | 9.96 | 11.40 |
| reg_p, reg_n | 9.11, 9.11 | 10.67, 10.66 |
| tail | 4.54 | 5.23 |
| sel4, ref4 | 14.40, 14.47 | 15.32, 15.43 |

Of each integration node's estimate, 8.6 fF is the devices' own and 7.7 fF wiring. The estimate was made from the script at commit 22103db; a change of the drawing's wiring needs a new one.

## Integration load

Each femtofarad on an integration node costs about 1 % of the trim step and reach. With the 4/2 um load of the schematic, the drawn comparator reached 15 to 17 % less than its schematic, enough to fail trim_cover at ss_cold. The load is now 2.6/2 um in both views, which returns the node to about its former capacitance.

| Trim at ss_cold, nominal devices (mV) | reach up | reach down | largest step |
|---|---|---|---|
| schematic, 4/2 um load | 8.99 | 10.56 | 0.70 |
| drawn, 4/2 um load | 7.59 | 8.81 | 0.59 |
| drawn, 2.6/2 um load | 9.16 | 10.80 | 0.72 |
| schematic, 2.6/2 um load | 11.31 | 13.68 | 0.91 |

Each row is `signoff sim signoff/altshift_comparator.toml trim_match --corner ss_cold` (benches/trim_match.py, which runs benches/trim.sp on the extracted cell and on its schematic) on the second layout with that load; the rows with the 2.6/2 um load are also those of the final `signoff run signoff/altshift_comparator.toml` at commit ad68851.

The schematic with the 2.6/2 um load, simulated without any loads, steps 1.48 mV at ff_hot, and the drawn comparator 1.20 mV. Against that bare schematic the drawn reach was 21.1 % short at ss_cold (doc/notes/comparator-failures.md, Reach taken by the drawn integration nodes). comparator_reach_match and comparator_trip_match now compare the drawing with the schematic and its estimated loads.

With the estimated loads both rows are met at every corner. The runs are `signoff sim signoff/altshift_comparator.toml trim_match --corner CORNER --out build/tm_CORNER -j 2` at commit 66b5a0a:

| Trim bench, nominal devices | tt | ss_cold | ff_hot |
|---|---|---|---|
| trip at code 16, drawn (mV) | 0.330 | 0.271 | 0.514 |
| trip at code 16, schematic with loads (mV) | 0.358 | 0.282 | 0.583 |
| comparator_trip_match, drawn less schematic (mV, within 0.3) | -0.028 | -0.011 | -0.069 |
| reach up, drawn and schematic with loads (mV) | 12.18, 12.38 | 9.16, 9.31 | 15.29, 15.51 |
| reach down, drawn and schematic with loads (mV) | 14.38, 14.67 | 10.80, 11.02 | 18.06, 18.41 |
| comparator_reach_match, larger change (%, within 2.5 at ss_cold) | -1.94 | -1.99 | -1.90 |
| largest step, drawn and schematic with loads (mV) | 0.958, 0.980 | 0.717, 0.717 | 1.198, 1.220 |

The estimate lies about 1 fF under the extraction on each integration node, and the extraction counts the diffusion of the nodes that carry a shorted device 1.5 to 1.8 times (doc/notes/extraction-shorted-devices.md), which takes 1.7 to 3.0 % of the drawn reach. With each node's drawn diffusion the drawn reach at ss_cold would be 1.2 % (up) and 1.0 % (down) longer than the estimate's.

## Trip on a floating input

The trim bench's inp is held through 1 kohm, so it cannot see charge that the comparator puts into a floating top plate. benches/trim_match.py therefore also runs the offset bench's deck (altshift/offset.py, with the array, bootstrap and centring varactor from their schematics) on each view and bisects the trip at code 16 four times: with top held through 1 kohm to vcm and left floating after its reset to vcm, on the joined array and on the small side. Each search starts about a prediction (the trim bench's trip for the held joined one, the held trip for the others) and falls back to the whole range where the trip lies outside. The joined trips end within 0.0625 mV and the small-side trips within 0.125 mV, 25 transients a view.

| Floating trip less held trip at code 16 (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| joined, drawn (comparator_floating_trip, within 0.5) | -1.031 | -0.344 | -1.531 |
| joined, schematic with loads | -0.219 | +0.219 | -0.531 |
| small side, drawn | -10.94 | -6.81 | -15.94 |
| small side, schematic with loads | -6.56 | -3.81 | -9.94 |

The figures come from the same runs as the table above. The held trips in this deck lie 0.03 to 0.16 mV from the trim bench's, and the small side's held trip 0.3 to 0.7 mV above the joined one, so each shift is taken within its own deck and side. The drawn comparator misses comparator_floating_trip at tt and ff_hot (doc/notes/comparator-failures.md, Trip moved by a floating input).


## Drawn against schematic

Both columns come from the same benches at commit ad68851 on the extracted array. Drawn is `signoff run signoff/altshift.toml` on a clean clone (trim, offset with 20 mismatch samples a corner, model) and `signoff sim signoff/altshift.toml power --corner tt,ss_cold,ff_hot`. Schematic is `signoff sim signoff/altshift.toml BENCH --corner tt,ss_cold,ff_hot` for the same four benches on a clone whose signoff/altshift.toml had the [[cell]] of altshift_comparator taken out, so that the comparator came from cells/altshift_comparator.spice. Both have the 2.6/2 um integration load. The schematic column was run before the estimated loads existed and carries none of them. The drawn column's reach, noise and power include the extraction's double count of the diffusion on nets with a shorted device (doc/notes/extraction-shorted-devices.md).

| Figure | tt drawn | tt schematic | ss_cold drawn | ss_cold schematic | ff_hot drawn | ff_hot schematic |
|---|---|---|---|---|---|---|
| trip at trim code 16 (mV, trim) | 0.330 | 0.368 | 0.271 | 0.265 | 0.514 | 0.512 |
| largest trim step (mV, trim) | 0.958 | 1.198 | 0.717 | 0.914 | 1.198 | 1.483 |
| reach up from code 16 (mV, trim) | 12.18 | 14.76 | 9.16 | 11.31 | 15.29 | 18.35 |
| reach down from code 16 (mV, trim) | 14.38 | 17.95 | 10.80 | 13.68 | 18.06 | 22.28 |
| pre-trim offset, sigma of 20 samples (mV, offset) | 2.88 | 3.43 | 2.63 | 2.78 | 3.21 | 4.12 |
| pre-trim offset, mean of 20 samples (mV, offset) | -0.72 | 0.68 | 0.32 | 1.05 | -1.28 | 0.86 |
| trim_cover, mean +/- 3 sigma over the reach, the larger side (offset) | 0.756 | 0.655 | 0.810 | 0.721 | 0.710 | 0.629 |
| offset after the trim in conversion, worst of 20 samples (mV, offset) | 0.425 | 0.786 | 0.368 | 0.593 | 0.619 | 0.838 |
| residual after 200 noisy trim searches, worst (mV, model) | 0.785 | 0.951 | 0.536 | 0.716 | 0.949 | 1.147 |
| noise estimate (uV rms, model) | 210 | 233 | 165 | 181 | 274 | 309 |
| small-side offset, 20 samples (mV, offset) | -15.5 to -5.9 | -10.6 to 2.0 | -10.4 to -1.8 | -7.4 to 3.5 | -21.7 to -10.2 | -13.8 to 1.6 |
| small side's trip less the joined one, nominal devices (mV, model) | -8.66 | -4.51 | -5.67 | -2.70 | -12.50 | -6.88 |
| comparator power over four frames (uW and share, power) | 12.47, 71 % | 8.47, 62 % | 9.35, 66 % | 6.29, 56 % | 27.82, 70 % | 21.26, 64 % |

Every locked row that these benches feed is met at every corner on the drawn comparator: trim_step 1.20 mV (at most 1.5), offset_trimmed 0.62 mV (at most 1.5), offset_sigma 3.21 mV (at most 8), trim_cover 0.81 (within 1), model_sndr 58.57 dB (at least 55) and power 17.03 uW at tt (at most 25, conv).

What the drawing changed:

- Reach and step. The extracted integration nodes take about 20 % of the step and the reach at every corner, as the 17.3 fF on each node predicts. trim_cover is met, with its least margin at ss_cold (0.81). In the comparator's own configuration, where the array comes from its schematic and the pre-trim sigma is larger, trim_cover is -0.956 at ss_cold (`signoff run signoff/altshift_comparator.toml` at commit ad68851), met with 4 % to spare.
- Offset. The sigma of the 20 samples falls by 5 to 22 %, although the kit's mismatch factor for the 2/2 um fingers raises the input pair's threshold sigma from 1.77 to 1.89 mV (model). The longer integration on the heavier nodes is a likely cause; no run separates it. The trimmed residual falls with the step.
- Noise. The estimate falls by 10 % with the heavier integration nodes, and is still over its 250 uV budget at ff_hot (signoff/pending, comparator_noise_budget).
- Trip on a floating input. The mean pre-trim offset moves by -1.4, -0.7 and -2.1 mV and the small side's trip by -5.6, -3.7 and -7.8 mV (tt, ss_cold, ff_hot), while the trim bench, whose inp is held by 1 kohm, sees the code-16 trip move by less than 0.04 mV. The shift is about four times larger on the small side, as a fixed charge into the top plate would give. The largest extracted coupling from inp to a node that swings in a decision is 1.61 fF to eval (inn has 1.65 fF), which is of the size needed: 1.6 fF times 1.8 V over the top plate's 1.5 pF is 1.9 mV. inn sits on the bench's 10 pF vcm decoupling and keeps its level. No run separates eval from the other couplings. The trim takes the joined shift out, and the joined search's redundancy of 64 LSB (75 mV) takes the small side's, whose worst sample is -21.7 mV at ff_hot. A vss shield between inp and the eval risers would reduce it in a later layout.
- Power. The comparator draws 4.0, 3.1 and 6.6 uW more at tt, ss_cold and ff_hot, from the wiring capacitance of the nodes that switch in every cycle (int, reg, eval, the clock and the set and reset nets). With rst_n low at tt, where only the clock gate switches, it draws 0.36 uW against 0.19 uW.
