Design review
=============

The plan was reviewed twice before and during the first cut. Each case below failed the plan as first written. The table gives the fix that was taken and the test or run that covers it. Where the covering part is not built yet, the case is also listed in ``signoff/pending``.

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
