# Comparator layout

altshift_comparator is drawn by layout/altshift_comparator.tcl from the kit's generated nfet_01v8 and pfet_01v8 devices, placed without guard rings of their own in rows and wired on fixed metal2 tracks in the channels between the rows, with metal3 risers from channel to channel and a metal4 pair for eval. The two halves are mirror images about a vertical axis. The inp side (inp, int_p, reg_p and the trim bank) lies west of it and the inn side east. The cell is 46.7 x 46.7 um. DRC is clean in the kit's KLayout deck and in Magic's full rules, and LVS matches (`signoff run signoff/altshift_comparator.toml --only drc,lvs` at commit f3b0613).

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
| clock and eval | clk and the tail riser on the axis. The eval risers run 1.0 um either side of it, on metal3 from the channel below row C to the channel above row P1 and on metal4 from there down to the precharge row, so that no eval riser runs beside the tail riser on one layer |
| taps | p-tap strips between the nfet rows and n-tap strips in the wells, strapped in metal1, joined by metal1 ladders on both edges (vss) and by straps to the n-taps (vdd) |
| supply vias | two cuts at every via level on every vss and vdd strap, riser and track contact (the strap procedure of layout/draw.tcl) |

## Parasitics

Extracted by `signoff extract signoff/altshift_comparator.toml altshift_comparator`, the sum of every capacitor on the net. The extraction in `signoff run signoff/altshift.toml` at commit ad68851 gives the same totals as the first column.

| Net | Total at ad68851 (fF) | Total at f3b0613 (fF) | Largest parts at f3b0613 (fF) |
|---|---|---|---|
| int_p | 17.26 | 17.29 | vss 10.65, sel4 1.27, vdd 1.02, int_n 0.83, sel3 0.69 |
| int_n | 17.39 | 17.41 | vss 10.61, ref4 1.27, vdd 1.03, int_p 0.83, ref3 0.69 |
| reg_p | 10.67 | 10.85 | vss 3.17, reg_n 2.54, vdd 2.13, set 1.07, eval 0.50 |
| reg_n | 10.66 | 10.85 | vss 3.43, reg_p 2.54, vdd 2.13, rst 1.07, eval 0.50 |
| eval | 20.79 | 18.17 | vss 6.47, vdd 4.08, pre_b 2.77, inp 1.15, inn 1.15, tail 0.77 |
| pre_b | 11.40 | 11.24 | vss 2.96, eval 2.77, vdd 2.46, clk_b 0.66, qb 0.54 |
| tail | 5.23 | 4.72 | vss 1.24, eval 0.77, inp 0.76, inn 0.74, int_n 0.43 |
| inp | 8.30 | 8.25 | vss 3.43, inn 1.46, eval 1.15, tail 0.76, int_p 0.69 |

About 8 to 10 fF of each integration node belongs to the generated devices themselves, mostly the poly heads and contacts of the 31 trim fingers, and the rest to the wiring. The couplings that move the trip point are those from nets that switch during a decision: about 8 mV of trip follows each femtofarad of difference between reg_p and reg_n to eval, and about 1.3 mV for each to pre_b. Both are equal on the final cell. reg_n's 0.25 fF more to vss is matched by reg_p's coupling to t3, which is static.

## Eval, pre_b and the supply vias

eval rises at the start of every evaluation while pre_b falls, and the tail falls as the pair integrates, so a capacitance from eval to either is charged twice over. At commit ad68851 eval and pre_b lay on adjacent tracks of the channel above row C (3.0 fF between them), and both eval risers ran on metal3 from the precharge row to the channel above row P1, 1.0 um from the tail riser on the axis (2.45 fF to tail). Their lower part also crossed the input tracks in the channel between the quad's rows.

The channel above row C now holds these tracks, south to north:

| Track | Net |
|---|---|
| 0 | inp west of the axis, inn east of it |
| 1 | free |
| 2 | eval |
| 3 | free |
| 4 | pre_b |
| 5 | vss shield |
| 6 | free |
| 7 | reg_p |
| 8 | reg_n |
| 9 | free |
| 10 | vss shield |
| 11 | t0 to t4 west, vss east |
| 12 | vdd |

inp and inn share a track, because each reaches only its kick device's gate next to its riser (x = -3.2 and +3.2 um), so both lie two pitches from eval. Free tracks on both sides of eval cost less than vss shields there. In an extraction with shields on tracks 1 and 3, eval to pre_b was 2.49 fF against 2.77 fF, but eval carried 8.29 fF to vss against 6.47 fF, which weighs more in the charge of an evaluation. That layout was not simulated. Below row C the eval risers are on metal4, above the tail riser (metal3) and the input and integration tracks (metal2), from the channel below row C down to the precharge row. Against commit ad68851 this takes eval from 20.79 to 18.17 fF, eval to tail from 2.45 to 0.77 fF and eval to inp from 1.61 to 1.15 fF. tail to inp rises from 0.45 to 0.76 fF, likely because eval's metal3 no longer lies between the tail riser and the input tracks. The remaining coupling from eval to pre_b likely lies mostly in the eval inverter and its contacts, and that from eval to each input in the kick device, whose gate is the input and whose contacts are eval. No single-device extraction was run to confirm either. reg_p and reg_n see eval and pre_b equally (0.50 and 0.45 fF each). The eval pair is the only metal4 in the cell, within x = -1.275 to +1.275 um and y = 0.625 to 19.49 um of its own coordinates, and a level above must keep its metal4 clear of it.

Every vss and vdd via is a row of two cuts at every level, drawn by the strap procedure of layout/draw.tcl that the array's script also uses. This covers the straps from the precharge row's vdd track to its n-tap (x = -4.6 and +4.6 um), the vdd risers at x = -21.8 and +21.8 um, the ends of the ladders and the shields, and every device contact on a supply track. A two-cut metal1 pad is 0.64 um long, and the first drawing failed met1.2 where the precharge devices' vdd strips lie 0.44 um from an int or tail strip. Each supply pad now leans 0.2 um towards a strip of its own net or off the device's end. Supply contacts less than 1 um apart share one pad and are joined in metal1.
## Estimated loads

The schematic is simulated with the loads that the drawing is expected to add, kept in cells/altshift_comparator.loads.spice as the subcircuit altshift_comparator_loads (112 capacitors, each net to vss and to the neighbours that it couples to). altshift/loads.py places one instance of it inside altshift_comparator wherever the schematic is simulated: the schematic side of the trim bench, cells that a bench appends from their schematics (`with_schematics` in altshift/offset.py), and every command bench whose netlist holds the schematic, as with `signoff sim --schematic` or a configuration without the cell's layout key. LVS reads the schematic alone. The plain decks (benches/trim.sp, benches/conv.sp and the others) simulate the netlist that signoff gives them, so where such a deck runs the bare schematic it carries no loads; benches/array.sp includes the comparator's schematic for the array's own sign-off, without loads.

Each capacitor is the sum of two parts, given in its comment as devices plus wiring in fF:

- The generated devices' own capacitance. Every generated cell of the drawing was extracted by Magic on its own (hierarchical `extract all` of build/layout/altshift_comparator with `ext2spice hierarchy on` and `cthresh 0`), and each cell's capacitors were added to the nets that its instance connects.
- The wiring planned in layout/altshift_comparator.tcl: the metal2 track of each net over its span in each channel, the metal3 risers, eval's metal4 risers, the metal1 landings from the devices to their tracks and the metal1 gate bars, with the lengths that the script computes, times unit values that Magic extracts from lone test wires. Two tracks of a channel couple across a free track between them, and not across an occupied one.

| Test structure, extracted alone | Value |
|---|---|
| metal2, 0.4 um wide, to substrate | 0.084 fF/um |
| metal2 to the neighbouring track at the 0.6 um pitch | 0.100 fF/um |
| metal2 to substrate, less for each side with a neighbour | 0.036 fF/um |
| metal3, 0.3 um wide, to substrate | 0.087 fF/um |
| metal3 to a parallel riser 0.7, 1.0, 1.5 or 2.0 um away | 0.093, 0.067, 0.046, 0.035 fF/um |
| metal1, 0.23 um wide, to substrate | 0.088 fF/um |
| metal2 to the track two pitches away, the track between free | 0.045 fF/um |
| metal2 to substrate, less for each side with such a track | 0.031 fF/um |
| metal3 over one metal2 track | 0.068 fF |
| metal4, 0.3 um wide, to substrate | 0.077 fF/um |
| metal4 to a parallel metal3 riser 0.7, 1.0, 1.5 or 2.0 um away | 0.020, 0.012, 0.006, 0.003 fF/um |
| metal4 over one metal2 track | 0.029 fF |

Couplings under 0.1 fF (0.02 fF among inp, inn, int_p, int_n, tail, eval, pre_b, reg_p and reg_n) are taken to vss at both ends. The estimate leaves out the vias, the supply straps and the wiring's coupling to the devices below it, so it lies 6 to 16 % under the extraction on every net but eval. eval's estimate lies 3 % over, likely because its metal4 risers are counted at a lone wire's value to substrate, while in the drawing the tracks and devices below them take part of it. The estimate was made from the layout script at commit 690db2d, and the extraction is `signoff extract signoff/altshift_comparator.toml altshift_comparator` after `make cosim layout` at the same commit:

| Net or pair | Estimate (fF) | Drawn, extracted (fF) |
|---|---|---|
| inp, inn | 7.13, 6.98 | 8.25, 8.10 |
| int_p, int_n | 16.23, 16.41 | 17.29, 17.41 |
| eval | 18.72 | 18.17 |
| pre_b | 9.82 | 11.24 |
| reg_p, reg_n | 9.48, 9.48 | 10.85, 10.85 |
| tail | 3.97 | 4.72 |
| sel4, ref4 | 14.45, 14.52 | 15.38, 15.49 |
| eval to pre_b | 1.54 | 2.77 |
| eval to tail | 0.45 | 0.77 |
| eval to inp, to inn | 0.63, 0.63 | 1.15, 1.15 |
| tail to inp, to inn | 0.35, 0.35 | 0.76, 0.74 |

Against the former estimate, made from the script at commit 22103db, eval falls from 20.18 to 18.72 fF and eval to tail from 2.02 to 0.45 fF, while tail to vss rises from 1.32 to 2.31 fF, because the tail riser no longer has eval's metal3 on both sides. The free tracks beside eval take eval to pre_b from 1.80 to 1.54 fF. inp and inn fall by 0.07 and 0.20 fF, with eval's metal4 over their tracks and inn's shorter landing on the shared track. reg_p and reg_n rise by 0.37 fF, and the trim drivers and selects by up to 0.2 fF, with the longer risers and landings of the taller channel above row C. Coupling across a free track, new in this estimate, also adds 0.20 fF from rst to q in the latch's channel. Of each integration node's estimate, 8.6 fF is the devices' own and 7.7 fF wiring. A change of the drawing's wiring needs a new estimate.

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

With the estimated loads both rows are met at every corner. The runs are `signoff sim signoff/altshift_comparator.toml trim_match --corner tt --out build/tm_loads2_tt -j 2` and the same with `--corner ss_cold,ff_hot --out build/tm_loads2_corners` at commit 16ccc14, on the layout of commit f3b0613 with the estimate made from it:

| Trim bench, nominal devices | tt | ss_cold | ff_hot |
|---|---|---|---|
| trip at code 16, drawn (mV) | 0.408 | 0.327 | 0.658 |
| trip at code 16, schematic with loads (mV) | 0.356 | 0.279 | 0.591 |
| comparator_trip_match, drawn less schematic (mV, within 0.3) | +0.052 | +0.047 | +0.067 |
| reach up, drawn and schematic with loads (mV) | 12.25, 12.40 | 9.20, 9.31 | 15.33, 15.55 |
| reach down, drawn and schematic with loads (mV) | 14.45, 14.69 | 10.84, 11.04 | 18.19, 18.45 |
| comparator_reach_match, larger change (%, within 2.5) | -1.64 | -1.78 | -1.42 |
| largest step, drawn and schematic with loads (mV) | 0.958, 0.980 | 0.717, 0.739 | 1.198, 1.220 |

The same bench at commit 66b5a0a, on the layout of commit 22103db with the estimate made from that layout's script, gave comparator_trip_match of -0.028, -0.011 and -0.069 mV and comparator_reach_match of -1.94, -1.99 and -1.90 % at tt, ss_cold and ff_hot.

The estimate lies about 1 fF under the extraction on each integration node, and the extraction counts the diffusion of the nodes that carry a shorted device 1.5 to 1.8 times (doc/notes/extraction-shorted-devices.md), which takes 1.7 to 3.0 % of the drawn reach. With each node's drawn diffusion the drawn reach at ss_cold would be about 1.6 % (up) and 1.2 % (down) longer than the estimate's, taking the corrections of 2.8 and 3.0 % that the runs at commit 66b5a0a imply.

## Trip on a floating input

The trim bench's inp is held through 1 kohm, so it cannot see charge that the comparator puts into a floating top plate. benches/trim_match.py therefore also runs the offset bench's deck (altshift/offset.py, with the array, bootstrap and centring varactor from their schematics) on each view and bisects the trip at code 16 four times: with top held through 1 kohm to vcm and left floating after its reset to vcm, on the joined array and on the small side. Each search starts about a prediction (the trim bench's trip for the held joined one, the held trip for the others) and falls back to the whole range where the trip lies outside. The joined trips end within 0.0625 mV and the small-side trips within 0.125 mV, 25 transients a view.

| Floating trip less held trip at code 16 (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| joined, drawn (comparator_floating_trip, within 0.5) | +0.031 | +0.406 | -0.281 |
| joined, drawn, layout of commit 22103db | -1.031 | -0.344 | -1.531 |
| joined, schematic with loads | -0.219 | +0.219 | -0.406 |
| small side, drawn | -4.94 | -2.06 | -8.19 |
| small side, drawn, layout of commit 22103db | -10.94 | -6.81 | -15.94 |
| small side, schematic with loads | -6.19 | -3.44 | -9.31 |

The drawn rows and the schematic rows are the trim_match runs at commit 16ccc14 above (build/tm_loads2_tt and build/tm_loads2_corners), with eval apart from the inputs (Eval, pre_b and the supply vias, above) and the estimate made from that layout. The drawn rows equal those of the same bench at commit 878a1c7 (build/tm_merged), and the rows of the layout of commit 22103db are the same bench at commit 66b5a0a. The held trips in this deck lie 0.03 to 0.16 mV from the trim bench's, and the small side's held trip 0.3 to 0.6 mV above the joined one, so each shift is taken within its own deck and side. The sizing runs of the kick devices below took the trim bench's trip as the held one, so their shifts differ from these by up to 0.16 mV.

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
- Trip on a floating input. The mean pre-trim offset moves by -1.4, -0.7 and -2.1 mV and the small side's trip by -5.6, -3.7 and -7.8 mV (tt, ss_cold, ff_hot), while the trim bench, whose inp is held by 1 kohm, sees the code-16 trip move by less than 0.04 mV. The shift is about four times larger on the small side, as a fixed charge into the top plate would give. The largest extracted coupling from inp to a node that swings in a decision is 1.61 fF to eval (inn has 1.65 fF), which is of the size needed: 1.6 fF times 1.8 V over the top plate's 1.5 pF is 1.9 mV. inn sits on the bench's 10 pF vcm decoupling and keeps its level. No run separates eval from the other couplings. The trim takes the joined shift out, and the joined search's redundancy of 64 LSB (75 mV) takes the small side's, whose worst sample is -21.7 mV at ff_hot. The layout at commit f3b0613 takes eval's wiring away from the inputs (Trip on a floating input, below).
- Power. The comparator draws 4.0, 3.1 and 6.6 uW more at tt, ss_cold and ff_hot, from the wiring capacitance of the nodes that switch in every cycle (int, reg, eval, the clock and the set and reset nets). With rst_n low at tt, where only the clock gate switches, it draws 0.36 uW against 0.19 uW.

## Figures at commit f3b0613

The layout with eval apart from pre_b and the two-cut supply vias, with the kick devices unchanged, against the records at commit ad68851 above. The trim rows are `signoff sim signoff/altshift_comparator.toml trim_match --corner CORNER --out build/tm_CORNER`, the power rows `signoff sim signoff/altshift.toml power --corner tt,ss_cold,ff_hot --out build/run_power -j 2`, with the extracted array beside the extracted comparator, and the offset rows `signoff sim signoff/altshift_comparator.toml offset --corner CORNER --samples 20 --out build/run_offset_CORNER -j 3`, with the array from its schematic.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trip at trim code 16, drawn (mV, trim_match) | 0.408 | 0.327 | 0.658 |
| drawn less schematic, comparator_trip_match (mV, at most 0.3) | +0.040 | +0.062 | +0.145 |
| reach change against the schematic, comparator_reach_match (%) | -19.5 | -20.8 | -18.4 |
| largest trim step, drawn (mV) | 0.958 | 0.717 | 1.198 |
| comparator power over four frames (uW) | 12.18 | 9.13 | 27.09 |
| the same at commit ad68851 (uW) | 12.47 | 9.35 | 27.82 |
| comparator's share of the converter's power | 70.4 % | 65.1 % | 69.5 % |
| converter power over four frames (uW) | 17.30 | 14.02 | 38.97 |
| trim_cover in the comparator's configuration, 20 samples (offset) | 0.721 | 0.840 | 0.678 |
| the same at commit ad68851, ss_cold only | | -0.956 | |
| pre-trim offset, mean and sigma of 20 samples (mV, offset) | 0.39, 3.25 | 0.58, 2.78 | 0.39, 3.83 |
| offset after the trim in conversion, worst of 20 samples (mV, offset) | 0.434 | 0.361 | 0.531 |

The comparator saves 0.29, 0.22 and 0.74 uW, about 26 fJ an evaluation at tt (44 evaluations in the four frames). The coupling taken off eval predicts about 15 fJ of it: 4.5 fF less when the static nets count once and pre_b and tail, which swing the other way, twice, charged through 1.8 V. Most of what is left on eval belongs to the devices on it (the kick devices' diffusion, counted about twice by the extraction, the eval inverter's drains and the precharge gates), so the wiring alone cannot bring the drawn cell near its schematic's 8.47 uW. Against commit ad68851 the drawn code-16 trip moved by +0.08, +0.06 and +0.14 mV at tt, ss_cold and ff_hot, within comparator_trip_match, and the reach by less than 1 % at every corner. With rst_n low the comparator draws 0.36 uW at tt, as before. trim_cover at ss_cold, the least margin in the comparator's configuration, moves from -0.956 to 0.840 (its two bounds are -0.767 and +0.840). The mean of the run at commit ad68851 is not recorded, and the rise of the floating joined trip (Trip on a floating input, below) is the likely cause.

## Sizing of the kick devices on the drawn cell

The kick devices were sized on the schematic with the array as the load (doc/notes/comparator-failures.md, Input pair kick on the floating top plate). On the drawn cell their trip with inp floating on the array's top plate is compared with the trim bench's trip, whose inp is held through 1 kohm, both at code 16 with nominal devices. The floating trips are the bisections of OffsetBench (altshift/offset.py) on the deck of altshift.offset.deck, joined over -32 to +32 mV in 10 steps (0.0625 mV resolution) and on the small side over -48 to +48 mV in 9 steps (0.19 mV), with the array, the bootstrap and the centring varactor from their schematics. The comparator is the extracted netlist of the trim_match run folder of the same corner, build/tm_CORNER from `signoff sim signoff/altshift_comparator.toml trim_match --corner CORNER --out build/tm_CORNER` at commit f3b0613, with l of its four kick devices edited where the table gives another length. The held trip is trim_match's drawn trip16_mv, and for 1.05 um the same trim deck on the edited netlist. The schematic rows put cells/altshift_comparator.spice in place of the extracted netlist and take trim_match's trip16_schematic_mv as the held trip.

| Comparator | kick L (um) | Corner | Held (mV) | Floating, joined (mV) | Joined less held (mV) | Floating, small side (mV) |
|---|---|---|---|---|---|---|
| drawn, ad68851 | 1.0 | tt | 0.330 | -0.531 | -0.86 | |
| drawn, ad68851 | 0.8 | tt | | 1.281 | +0.95 | |
| drawn, f3b0613 | 1.0 | tt | 0.408 | 0.531 | +0.12 | -4.03 |
| drawn, f3b0613 | 1.0 | ss_cold | 0.327 | 0.781 | +0.45 | -1.41 |
| drawn, f3b0613 | 1.0 | ff_hot | 0.658 | 0.406 | -0.25 | -7.03 |
| drawn, f3b0613 | 1.05 | tt | 0.359 | 0.031 | -0.33 | -6.84 |
| drawn, f3b0613 | 1.05 | ss_cold | 0.290 | 0.469 | +0.18 | -3.66 |
| drawn, f3b0613 | 1.05 | ff_hot | 0.575 | -0.281 | -0.86 | -11.16 |
| schematic | 1.0 | tt | 0.368 | 0.531 | +0.16 | -4.41 |
| schematic | 1.0 | ss_cold | 0.265 | 0.781 | +0.52 | -2.16 |
| schematic | 1.0 | ff_hot | 0.512 | 0.594 | +0.08 | -7.03 |

The two rows at commit ad68851 were made in the same way on that layout. Taking eval's wiring away from the inputs moved the floating joined trip at tt by 1.06 mV, more than half of the 1.81 mV that shortening the kick devices from 1 to 0.8 um gave on the former layout. With the kick devices at 2 x 2.2 / 1 um, as in the schematic, the drawn comparator's floating trip now equals the schematic's within the bisection's resolution at tt and ss_cold and lies 0.19 mV below it at ff_hot, and every corner is within 0.5 mV of its held trip. The kick size is therefore kept. Lengthening the kick devices lowers the floating trip against the held one by about 9, 5.4 and 12 mV per um at tt, ss_cold and ff_hot, so no length narrows the 0.70 mV spread between ss_cold and ff_hot, which the schematic shows too (0.44 mV). A longer device brings ss_cold nearer its held trip and takes ff_hot further away.

