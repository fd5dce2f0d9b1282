Design review
=============

The plan was reviewed twice before and during the first cut, and its layout section once before the array was drawn. Each case below failed the plan as first written. The table gives the fix that was taken and the test or run that covers it. Where the covering part is not built yet, the case is also listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - An LSB side that samples vin drives its node from -0.25 V to 1.94 V over the input range, and the leaking reset switch costs more than 3 LSB at ff_hot.
     - Only the MSB side (64 Cu with SX) samples. The LSB side is held at vss while tracking and its node is reset to vss.
     - ``benches/array.sp`` prints the LSB node's extremes over the eight inputs; ``conv`` at every corner.
   * - R2
     - serious
     - The shift switch opening on the edge that moves the small drivers lets code 3 convert as 384.
     - shift opens on the falling edge of cycle 4, the small drivers move on the rising edge of cycle 5.
     - ``tests/rtl/tb_sequencer.sv`` checks the edge order in every frame; ``conv`` converts code 3.
   * - R3
     - serious
     - At ss_cold and 1.6 V a transmission gate passing 0.9 V is off, so the top reset and the shift do not settle and the vref PMOS has 0.27 V of overdrive.
     - Top reset and shift are NMOS with gates boosted to VCM + VDD, every MSB plate has its own bootstrapped switch, and the vref switch is a pfet_01v8_lvt.
     - ``benches/array.sp`` (reset and shift settling), ``benches/bootstrap.sp``, ``benches/driver.sp``; ``conv`` at ss_cold.
   * - R4
     - serious
     - The latch's kick on the isolated 220 fF small side is six times that on the joined array and is not trimmed, so inputs below each multiple of 128 convert to that multiple.
     - Eight joined decisions from D + 64 give 64 LSB of redundancy. Four test inputs sit a few codes from a 1/8-scale transition.
     - ``conv`` at every corner; the small-side offset printed by the offset bench; ``tests/rtl/tb_sequencer.sv`` with small-side errors of 40 and 63 LSB.
   * - R5
     - serious
     - A 3 um2 input pair gives 3.9 mV of pre-trim sigma, beyond the trim's reach at the 0.6 mV-step corner.
     - Input pair of at least 8 um2 per device, step 0.5 to 1.0 mV.
     - Rows ``offset_sigma``, ``trim_cover`` and ``trim_step``.
   * - R6
     - serious
     - The shift switch's channel charge lands on the small side, about 1.25 LSB per um of width at ff_hot.
     - Minimum boosted NMOS with a half-size dummy on the small side; the rest is inside the redundancy.
     - ``benches/array.sp`` prints the small-side step from opening the shift switch.
   * - R7
     - moderate
     - A 1.3 mV step with 0.35 mV of noise turns an early trim decision 14 % of the time and leaves 1.55 mV.
     - Step at most 1.0 mV and comparator noise at most 0.25 mV.
     - Row ``trim_step``; the model bench's residual_offset_max_mv, which runs the noisy trim search in every draw. At ff_hot the step (1.02 mV) and the noise estimate (282 uV) are just above these budgets and are listed in ``signoff/pending``.
   * - R8
     - moderate
     - The 8 Cu small array sets the MSB thresholds with 0.27 LSB of sigma.
     - Taken out by the redundancy; the model draws the two sub-arrays separately.
     - Row ``model_dnl``.
   * - R9
     - moderate
     - kT/C was 50 uV and missing from the SNDR sum. For 1.27 pF at 125 C it is 66 uV.
     - Corrected and added to the sum.
     - ``tests/test_model.py`` checks kT/C of 1.27 pF at 125 C (65.8 uV); the model adds it at every sampling instant.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - Only test codes were clamped. At vin = 0 with a residual offset that makes top look high, every test is rejected and the result is -1, which reads 1023.
     - The search value is a signed 12-bit number and the result is clamped to 0 and 1023.
     - ``tests/rtl/tb_sequencer.sv`` converts 0, 0.3, 1023.5 and 1023.95 LSB with residual offsets of +0.5 and -0.5 mV.
   * - S2
     - serious
     - Boost capacitors charge only while their switch is off. With rst and shift high during reset, the boosted gates reach only VDD at ss_cold and the trim runs on an unreset top plate.
     - rst, shift and ph stay low throughout reset and the synchroniser's two cycles, so every boost capacitor charges before calibration closes a switch.
     - ``tests/rtl/tb_sequencer.sv`` fails if a boosted switch is closed during reset; ``benches/bootstrap.sp`` starts from discharged boost capacitors; row ``startup_conversion`` (``benches/startup.sp``) ramps the supply from 0 V at ss_cold, calibrates and converts two inputs.
   * - S3
     - moderate
     - The trim reach leaves about 0.6 mV for systematic offset at ss_cold, while the kick on the floating top plate and the reset release add offset that an offset bench with a plain capacitor load cannot see.
     - The pair's channel charge is returned at the comparator's inputs by gated MOS capacitors on both sides, so the kick no longer depends on the load. The offset bench loads the comparator with the real array and shift switch and releases the real boosted reset, so ``trim_cover`` includes both, and the row holds the reach to mean plus and minus 3 sigma.
     - Rows ``offset_trimmed`` and ``trim_cover`` at every corner.

Layout review
-------------

The layout section of the plan was reviewed by reading and hand calculation, with the generated unit's size checked in a batch Magic run. The drawn cell answers each finding as below. Every run named here is on the extracted array, build/extracted/altshift_cdac.spice, with the bridge at 3.11 um.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - serious
     - A 4.48 um pitch taken from a bare capm overlaps two groups' generated bottom plates by 0.38 um and leaves 1.28 um along a column against capm.11's 1.34 um.
     - Pitch from the generated unit: 6.0 um across (7.0 um from the centre column, for point symmetry and its shield) and 4.54 um along a column.
     - ``signoff run signoff/altshift_cdac.toml``: drc with zero errors in the kit's KLayout deck and Magic's full rules, lvs match (81 MIM, 7 transistors).
   * - L2
     - serious
     - The bridge, longer than a unit, breaks capm.11 and capm.2b in a 4.6 um row.
     - The bridge's row 4.8 um from its neighbours, room for up to l = 3.52 um. The bridge was resized from the extraction to 3.20 um and then to 3.11 um, and DRC rerun after each.
     - The same run after the resize: zero DRC errors.
   * - L3
     - serious
     - Top tracks on metal4 beside the generator's bottom-contact strips add up to 0.7 fF on bit 9.
     - top, topl and lnode on metal5 over their own units, metal4 only for the generator's pads and strips and two via landings, columns mirrored so that strips face strips, and vss shields over every facing strip pair.
     - ``benches/array.sp`` prints coupling_G_ff for every group. S2, S4, SX, B8, B16 and L2 are within 0.3 fF. B32 (-0.51 fF), L4 (-0.41), L8 (-1.05) and LD (+0.62) are over, against references S1 and L1 that couple a little more than an average unit, and stay in ``signoff/pending`` (array_coupling_budget).
   * - L4
     - moderate
     - Coupling from lnode to top or topl acts as bridge capacitance, and a resize that counted it in Cp_lsb would move the bridge the wrong way.
     - CB + C(lnode, top and topl) = (16 Cu + Cp_lsb) / 15, and lnode kept 5.4 um from top with a vss shield between them. The extraction added a term: the LSB lines couple 0.49 fF straight into top and topl, which the second resize counts (doc/notes/cdac-array.md, Bridge).
     - ``benches/array.sp`` prints cp_lsb_ff (16.3 fF), lnode_coupling_ff (2.5 fF), lsb_direct_ff (0.49 fF), bridge_error_ff (-0.05, -0.19 and +0.03 fF at tt, ss_cold and ff_hot) and lsb_weight (0.993 to 1.001). Rows ``model_dnl`` and ``model_sndr`` in ``signoff run signoff/altshift.toml``, the model reading the extracted array: DNL 0.45, 0.37 and 0.56 LSB, so the stretch row ``model_dnl`` is missed at ff_hot and listed in ``signoff/pending``.
   * - L5
     - moderate
     - Keeping small-side lines away from the large-side plates cannot be met with point-symmetric pairs, and is not needed.
     - Rule dropped. Only the bottom-to-top coupling budget of L3 stays.
     - Rows ``array_codes`` (``signoff/altshift_cdac.toml``) and ``conv_corners`` (``signoff/altshift.toml``) on the extracted array.

Review of the work beyond the specification
-------------------------------------------

The plan's section on the work beyond the specification was reviewed by reading, against the sequencer's RTL and constraints, the limits, the pending list, the datasheet and the design notes, with one look-up of a flip-flop's clock energy in the kit's Liberty. X3 is answered by the drawn comparator. The parts that answer X1, X2, X4 and X5 (the 2 MS/s mode, the logic's power, the bootstrap's and driver's own configurations, and recalibration on request) are not built yet, and each is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - X1
     - serious
     - At 32 MHz the half cycle is 15.6 ns, and at ss_cold and 1.6 V the comparator needs 14.7 ns to resolve 0.12 mV before the SR latch and the decision path, so late decisions leave the old dout and the trim repeats stale votes. The calibration reset and the driver budget are short as well, and a conversion row at 32 MHz would not see it, because its inputs sit at least 0.59 mV from a threshold and d_cosim has no setup time.
     - The comparator resolves 0.1 mV at ss_cold with room for the decision path, the flow is constrained at 31.25 ns, the drivers settle within 13 ns, and the calibration reset and each trim vote take two clocks, or the mode is specified from 1.8 V.
     - Not built yet: the 2 MS/s mode's rows, conv at 32 MHz at the three corners and a 32 MHz trim equal to the 16 MHz one within a code.
   * - X2
     - serious
     - A 15 uW logic budget is below what clocking alone costs. A dfxtp_1 takes about 46 fJ a clock, and with ideal gating about 22 flip-flops still clock in every cycle, 16 uW before the clock tree and the data path.
     - Budget of 45 uW at tt for the logic, a figure of merit with the logic of about 80 fJ/step, by clock gating, fewer flip-flops, a quiet data path and small clock buffers.
     - Not built yet: the logic's power row of the flow bench, from a gate-level run of the routed netlist with the conversion bench's activity. Today's estimate is 163.2 uW (``make sequencer-power``).
   * - X3
     - serious
     - trim_cover is 0.94 at ss_cold over an 8.9 mV reach, so 1 mV of offset from the layout fails a locked row that passes on the schematic, and each femtofarad on int_p or int_n costs about 1 % of step and reach. A trim-step row on the drawn comparator cannot fail from the layout.
     - The comparator's locked row is trim_cover on the drawn comparator. Project rows hold its code-16 trip within 0.3 mV of the schematic's and its reach at ss_cold within 2.5 %. int_p, int_n, reg_p and reg_n are wired mirrored with equal lengths.
     - ``signoff run signoff/altshift_comparator.toml``: rows ``comparator_trim_cover`` (offset bench, 20 samples a corner), ``comparator_trip_match`` and ``comparator_reach_match`` (``benches/trim_match.py``), with DRC and LVS of the drawn cell. Its layout fault ``balance_bank_at_zero`` (the balance bank's bit 4 tied to vss in the layout's mirror table) is caught by LVS. The converter's fault ``short_integration_load`` (the integration load at L 0.5 um in schematic and layout) fails ``trim_step`` on the drawn comparator in ``signoff run signoff/altshift.toml``.
   * - X4
     - serious
     - The proposed bootstrap and driver rows cannot fail on a realistic layout (track_err_mv 0.0002 to 0.065 mV and err31_mv 0.0002 mV against 3.52 mV) and miss the real risks, boost lost to gate wiring and driver settling at 2 MS/s.
     - The rows derived from the specification stay locked, and project rows carry boost_v of at least 1.20 V at ss_cold, oxide_max_v within 20 mV of the schematic's and settle_ns of at most 13 ns at ss_cold.
     - Not built yet: the bootstrap's and the driver's configurations, which come with their layouts.
   * - X5
     - serious
     - A recalibration does not fit in a frame, because the trim takes 19 cycles and a frame's code leaves on the first edge of the next frame. ngspice holds one temperature per analysis and restarts the sequencer at trim code 16, so a -40 C code cannot be carried into a 125 C run, and the corners give no temperature slope.
     - recal waits for the frame's done, runs the 19-cycle trim and resumes on a frame boundary. The proof forces the trim bench's -40 C code at 125 C and then converts at 125 C with recal asserted in the middle of a frame. The slope is taken at fixed process and supply.
     - Not built yet: an RTL bench with recal in every cycle of a frame and during reset, and the 125 C recalibration run.

Review of the drawn comparator
------------------------------

The drawn comparator was reviewed from its layout script, its schematic and a fresh extraction, with single generated devices extracted alone, bisections of the trip at code 16 at tt with nominal devices and the energy of four evaluations. The drawing answers each finding as below. The trim_match figures are from ``signoff sim signoff/altshift_comparator.toml trim_match --corner tt,ss_cold,ff_hot`` at commit 878a1c7 (build/tm_merged).

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - serious
     - eval couples 1.61 fF into inp, much of it the kick devices' own fringe. With inp floating on the top plate the trip at code 16 moves by -0.86 mV at tt, which the trim bench, whose inp is held, cannot see. It takes most of trim_cover's margin at ss_cold (-0.956 in the comparator's configuration) and puts the small side's trip 8.66 mV below the joined one.
     - The eval risers run on metal4 below row C and the inputs lie two tracks from eval, which brings eval to inp to 1.15 fF. The kick devices were sized again on the extracted cell with the array as the load (0.8 and 1.05 um tried, doc/notes/comparator-layout.md), and 2 x 2.2 / 1 um was kept, because no length narrows the spread between ss_cold and ff_hot.
     - Project row ``comparator_floating_trip`` (``benches/trim_match.py``, floating joined trip less held trip within 0.5 mV): +0.03, +0.41 and -0.28 mV at tt, ss_cold and ff_hot. The same bench prints the small side and the schematic with its estimated loads. ``comparator_trim_cover`` in ``signoff run signoff/altshift_comparator.toml``.
   * - C2
     - moderate
     - The drawn comparator takes 1177 fJ an evaluation against 795 fJ for its schematic. eval carries 20.8 fF, with 3.0 fF to pre_b, which swings the other way, and 2.45 fF to the tail riser.
     - eval has a free track on each side in the channel above row C, so it lies two tracks from pre_b and from the inputs. Its risers span only the channels that it serves, on metal4 below row C, and the tail riser stays on the axis on metal3. eval falls to 18.17 fF, eval to pre_b to 2.77 fF and eval to tail to 0.77 fF.
     - The power bench's comparator share, drawn against schematic (``signoff sim signoff/altshift.toml power --corner tt,ss_cold,ff_hot``): 12.18, 9.13 and 27.09 uW against 12.47, 9.35 and 27.82 uW before (doc/notes/comparator-layout.md). Most of what remains on eval is in the devices on it.
   * - C3
     - moderate
     - For a device whose drain and source are one net, the extracted netlist gives the source the whole node's diffusion and the drain its own share too, so int_p carries 4.93 um2 of diffusion against 2.755 um2 drawn.
     - No drawing change. ``tests/cases/shorted_device`` extracts one neutralisation device alone and shows the same count (ad 0.58 and as 1.16 um2 against 1.16 um2 drawn). With the drawn areas in a copy of the netlist, the reach is 1.7 to 3.0 % longer and an evaluation's energy 1.5 to 2.9 % lower (doc/notes/extraction-shorted-devices.md).
     - ``signoff/pending`` row ``extraction_shorted_diffusion`` (tool). The reach, noise and power figures of the drawn comparator include the double count.
   * - C4
     - moderate
     - The precharge row's supply and its n-well bias pass through single-cut vias, because the drawing helper draws one cut per level.
     - ``strap`` in layout/draw.tcl draws two cuts at every via level, and every supply strap and riser of the comparator and the array uses it.
     - Read in layout/altshift_comparator.tcl and layout/altshift_cdac.tcl. DRC and LVS in ``signoff run signoff/altshift_comparator.toml`` and ``signoff run signoff/altshift_cdac.toml``.
