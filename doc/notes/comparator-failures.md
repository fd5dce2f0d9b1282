# Comparator design failures

Each entry is a failure met while the comparator and its benches were brought up, with its cause and the fix that is in the cell or bench now, or the fix planned where the cell does not have it yet. The figures come from plain ngspice runs of development decks at tt unless a corner is named.

## Offset that followed the previous decision

The first cut drove a NAND SR latch straight from the regeneration nodes. With both inputs at vcm the trip point sat between 0.5 mV and 5 mV, and it moved with the state that the latch held. The cause is the NAND input capacitance, which depends on the other input and the output, so each regeneration node saw a load that depended on the last result. The regeneration nodes now drive two identical inverters, and those drive a NOR SR latch. Both inverters are in the same state at every decision, and the systematic offset of a symmetric deck fell below 0.05 mV.

## Small step at the trim's major carry

With one minimum inverter per trim bit, the step from code 15 to 16 was 0.64 mV at ff_hot while the other steps were 0.9 to 0.97 mV. The channel charge of the sixteen varactors of bit 4 flows through that bit's driver while the integration node falls, and its bounce lowers the bank's effective capacitance. Each driver now scales with its bank (0.42 um per unit), so every unit sees the same bounce, and the 15 to 16 step became 0.90 mV.

## Input pair kick on the floating top plate

With the top plate floating, the comparator's own kick appeared as offset: 11 mV on a floating 1.3 pF and 66 mV on a floating 220 fF (tt, strong tail). The pair's channel forms when the tail turns on and takes its charge from the input, and the integration nodes then pull the input down through Cgd and the neutralisation devices. The kick is now cancelled at its source by a device on each input (gate on the input, drain and source on eval), whose channel vanishes as eval rises and returns about the charge that the pair takes. The width was set on the real array, because the shift switch's resistance makes the comparator see mostly the small side during the decision, so a pure capacitor load gives a different balance.

## Kick that depended on the idle time

During precharge the tail node floated and drifted up through the pair's subthreshold current, so the kick, and with it the offset, depended on how long the comparator had been idle. The same comparator read 0.786 V or 0.414 V on its tail before an evaluation, depending on the clock history. A small PMOS now precharges the tail to vdd with the other nodes, and every evaluation starts from the same state.

## Evaluation started by an early enable

In the first offset bench en rose together with the rising clock edge and with a faster edge. For a moment both gate inputs were high, the latch began an evaluation, and the floating top plate moved by 1.6 mV before the first real comparison. The bench now raises en 1 ns after the rising edge, as a flip-flop output would. The sequencer must also change en after the rising edge, never before it.

## Trip point that followed the time step

On the real array the trip point at one mismatch sample read 7.94 mV with a 0.1 ns maximum step, 6.29 mV with 0.5 ns and 10.35 mV with 1 ns. The fast charge exchange between the pair, the kick cancellation and the small side is not resolved by the default truncation control. With reltol = 1e-4 and a step held at 0.1 ns through each evaluation (breakpoints from a grid source), trap and gear agree at 7.19 mV, and the rest of the run can take 1 ns steps. The offset bench runs in this way.

## Noise estimate dominated by the current probes

The first noise estimate held the integration nodes with ideal sources and integrated the input-referred density over the whole simulated band. Above a few GHz the density was dominated by the series resistance of the MOS load capacitors and of the trim drivers, whose current into an ideal source rises with frequency without bound. That current does not exist in the real circuit, where the node is free. The integral is now cut at the second null of the integration window's sinc response, 2 / T. At 200 MHz the input pair carries 99% of the density. This estimate was later dropped from the trim bench, because the model bench makes the same estimate for its own noise parameter (with the internal nodes held at vdd through noiseless 10 ohm resistors and the whole band weighted by the sinc response), and the two agreed within 2 uV at every corner.

## Noise above its budget at ff_hot

With a strong tail (4 um) the pair ran at about 0.4 V overdrive, and the noise estimate was 0.31 mV at tt and 0.41 mV at ff_hot. For a given trim step the noise variance scales with the step over the trim unit's capacitance swing, so the unit was lengthened to 0.3 um (0.75 fF swing), the load capacitance raised, and the tail weakened (0.42 / 0.5 um) to lower the overdrive. The estimate fell to about 0.2 mV at tt and 0.28 mV at ff_hot. The price is a slower decision (15 ns at ss_cold for 0.12 mV) and more switched capacitance.

## Residual on one side of zero

The trim search stops on the highest code whose trip is below zero, so the residual lay between minus one step and zero, and at ff_hot it reached 0.93 of a 1.02 mV step. A varactor on top driven by hiz_large (altshift_centre, see "Residual centring" in doc/notes/comparator-design.md) was the first and only means tried, in the size first estimated (0.42 / 0.2 um), and it brought the worst residual to 0.45 to 0.53 of the largest step at the three corners. Its first offset runs at ff_hot, made with reltol = 1e-4, gave a centring move from -0.35 to 1.57 mV, which led to the next entry.

## Trip points that scattered at ff_hot

With reltol = 1e-4 the offset bench's trip points at ff_hot scattered by about 0.6 mV from one evaluation to the next. In one mismatch sample the trip at code 16 read 4.37, 3.60 and 4.43 mV at the first, second and third evaluation after the reset release, and with hiz_large falling as at the join it read 4.27, 5.07 and 3.99 mV. The search, which takes a majority of three evaluations, then disagreed with the bisection, which reads the first, and the twenty samples of `signoff sim signoff/altshift.toml offset --corner ff_hot --samples 20` gave search residuals from -1.72 to +0.47 mV with a 1.02 mV step. With reltol = 1e-5 the three evaluations agreed within 0.03 mV (4.04 to 4.07 mV, and 4.59 to 4.62 mV at the join), as they did with a 0.05 ns step everywhere, and gear integration gave the same trips. reltol = 1e-5 took 2 s a transient, less than half the time of the smaller step, and the offset bench and the model's trip deck use it. These were development runs of one ff_hot sample's offset deck through altshift/offset.py.

## Trim reach short at ss_cold on the drawn array

Once every bench simulated the extracted array, `signoff run signoff/altshift.toml` failed trim_cover at ss_cold with 1.03 (mean plus 3 sigma of the 20 samples' pre-trim offset over the reach on its side, at most 1). The 20 samples at ss_cold had a mean pre-trim offset of +0.93 mV and a sigma of 2.83 mV against a downward reach of 9.5 mV. With the schematic array the same 20 seeds had given a sigma of 2.66 mV and a trim_cover of 0.94, so the margin was small to begin with. The runs did not separate whether the extracted array draws other samples from the same seeds or loads the comparator differently. The trim unit was lengthened from 0.3 to 0.33 um, which widens the reach and the step by about 10 %. trim_cover is then 0.94 and the largest step at ff_hot 1.18 mV, within the 1.5 mV limit but further above the 1.0 mV budget (signoff/pending).

## Trip shift of the first drawn comparator

The first layout of the comparator moved the trip point at code 16 by +1.11, +0.92 and +0.54 mV at tt, ss_cold and ff_hot against its schematic (`signoff sim signoff/altshift_comparator.toml trim_match`). The two halves were drawn as mirror images, but in the channel between the regeneration devices and the precharge row the reg_p track lay one pitch nearer the eval and pre_b tracks than reg_n. eval, which rises at the start of every evaluation, coupled 0.83 fF into reg_p and 0.67 fF into reg_n, and about 8 mV of trip follows each femtofarad of such a difference on a regeneration node (single elements of the extracted netlist edited at tt). Moving the output buffer away, the first suspect, left the shift at +1.10 mV. vss shields on both sides of the reg pair now give eval and pre_b equal couplings (0.48 fF each on the final cell). The integration nodes cross the axis in the channel below the quad, where the upper track always took 0.5 to 0.7 fF more, so int_p and int_n swap tracks near the axis and each runs its own side on the lower track. The tail riser sits on the axis. The final cell trips within 0.04 mV of its schematic at every corner.

## Reach taken by the drawn integration nodes

The first layout put 20.4 fF on each integration node, and the trim reach fell by 17 to 19 % against the schematic, which would have failed trim_cover at ss_cold. The second layout brought the wiring from about 13 to about 7.5 fF, but 8 to 10 fF of each node belongs to the generated devices themselves (the poly heads and contacts of 31 trim fingers, the load, the pair's drains and the devices on the node), and the reach still fell by 15 to 17 %. Each femtofarad costs about 1 % of reach and step, so the 2.5 % that the project row comparator_reach_match allows is less than the devices alone take. The integration load was reduced from 4/2 um to 2.6/2 um, which gives the node its former capacitance. The drawn comparator now reaches 9.16 mV up and 10.80 mV down at ss_cold, against 8.99 and 10.56 mV for the schematic with the 4/2 um load. The schematic with the 2.6/2 um load, simulated without its layout, reaches 21 % further and steps 1.48 mV at ff_hot. comparator_reach_match now compares the drawing with the schematic and its estimated loads (cells/altshift_comparator.loads.spice), and is met at every corner (-1.64, -1.78 and -1.42 % at tt, ss_cold and ff_hot, trim_match at commit 16ccc14).

## Trip moved by a floating input

The floating-input case of the trim bench moved the drawn comparator's trip at code 16 by -1.03, -0.34 and -1.53 mV at tt, ss_cold and ff_hot when top floated on the joined array, against at most 0.5 mV in the project row comparator_floating_trip, and by -10.9, -6.8 and -15.9 mV on the small side (layout of commit 22103db, trim_match at commit 66b5a0a). When eval rises it couples charge into inp, which a floating top plate keeps as offset, while the trim bench holds inp through 1 kohm and saw less than 0.04 mV. The drawn cell had 1.61 fF from eval to inp. Part of it was wiring, because both eval risers crossed the input tracks between the quad's rows on metal3 and inn's track lay next to eval's in the channel above row C, and 0.48 fF belonged to the kick devices themselves (their poly-to-contact fringe, from the generated cells extracted alone). The schematic with its estimated loads has 0.69 fF from eval to inp.

The kick devices were first sized again on the extracted cell. At 0.8 um the tt shift went from -0.86 to +0.95 mV, about 1.8 mV for 0.2 um, and a length near 0.9 um would have balanced the coupling that the wiring added. The wiring was taken away from the inputs instead, so that the kick devices balance only their own fringe. The eval risers below row C were then moved to metal4 and the inputs put two tracks from eval (comparator-layout.md, Eval, pre_b and the supply vias), which brings eval to inp to 1.15 fF. With the kick devices at their former 2.2/1 um the shift is now +0.03, +0.41 and -0.28 mV (`signoff sim signoff/altshift_comparator.toml trim_match --corner tt,ss_cold,ff_hot` at commit 878a1c7), and a length of 1.05 um, also tried, took ff_hot to -0.86 mV. The kick devices stay at 1 um.
