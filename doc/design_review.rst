.. ==============================================================================
.. design_review.rst    Findings of the architecture's design review
.. ==============================================================================

Weilo design review
===================

1. Findings
-----------

The architecture was reviewed against the requirements before any design work.
Each finding below came with a concrete failing case, and each is covered by a
test or a run of this project. The figures of the failing cases are the review's own hand
calculations and charge-model results, not runs of this project. The runs that
cover them are named in the last column and their results are in the README. Severity is
serious where a locked limit would have been missed and minor otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Termination raised with the tenth decision, after the last trial. Code
       533 converts to 532, and a ramp loses every odd code.
     - serious
     - The edge that registers the ninth decision resolves the 1 Cu bit and
       raises the P-side termination. The tenth decision is data[0].
     - logic_sim (ramp finds every code 0 to 1023 in order), dc8 at tt
   * - DR2
     - Regular-threshold transmission gate dead near 0.90 V at ss, 1.71 V,
       0 C (about 30 kOhm, tau 0.86 us).
     - serious
     - Low-threshold devices, Ron at most 1.6 kOhm over 0.5 to 1.7 V at that
       corner.
     - switch_ron row (switch bench at ss_1v71_0c)
   * - DR3
     - Fixed top-plate capacitance of 65 to 128 fF at ff with low
       capacitors gives 1.25 to 2.5 LSB of gain error at code 960.
     - serious
     - Two gain units a side, in the 256 Cu and 128 Cu capacitors, sample
       their own input and are driven once the sample switch has opened.
       Residual budget 0.1 % at mid trim code. Pair L at most 0.5 um.
     - dac_residual_gain row (dac_gain at each corner), dc8
   * - DR4
     - Preamplifier outputs loaded by the latch alone give 0.37 to 0.42 mV
       rms of noise at ff, 70 C.
     - serious
     - About 30 fF of MIM on each preamplifier output sets the noise
       bandwidth.
     - cmp_noise (comparator_noise row, every corner)
   * - DR5
     - Input common mode 1.00 V leaves the cascoded tail 30 mV of margin at
       ss, 1.71 V, 0 C.
     - serious
     - Input common mode 1.10 V, tail and cascode at i_f near 1.
     - tail_margin row (cmp_speed at ss_1v71_0c)
   * - DR6
     - A dead bias measured against its own final value passes, and a fast
       ramp can start the loop without its start-up device.
     - serious
     - Figure taken against the operating-point tail current as the worst of
       a 1 us ramp, a 100 us ramp and a dead start. A measure that never
       triggers fails.
     - startup (bias_startup row), fault no_startup
   * - DR7
     - Comparator benches with the switches off leave the top plates at the
       gmin operating point near 0.86 V, and the tail in triode.
     - serious
     - Every node has a DC path. cmp_noise runs with the switches on,
       cmp_speed samples its input before it opens them.
     - cmp_noise and cmp_speed, which print vin_cm_mv
   * - DR8
     - dc8 at ss estimated at 11 to 27 minutes, and CI runs seven such runs.
     - serious
     - One kit instance with MF and m per binary capacitor. Run time measured
       at tt and ss and given to the bench as its time limit.
     - dc8 run times in the README, CI wall time
   * - DR9
     - Sampling settling budgeted for half scale at typical. The 896 LSB step
       from code 960 to 64 at ss with high capacitors needs tau at most 85 ns.
     - minor
     - Ron at most 1.6 kOhm at ss.
     - switch bench, dc8 (code 64 follows code 960)
   * - DR10
     - Reference charge taken from 1024-unit arrays.
     - minor
     - About 680 Cu vref^2 a conversion, 10 uW, total budget 57 uW.
     - power
   * - DR11
     - A supply ramp at the start of dc8 leaves 5 us for a bias that may take
       10 us.
     - minor
     - dc8 starts from the operating point, releases reset at 1 us and
       discards its first conversion.
     - dc8
   * - DR12
     - Short-channel threshold at ss makes the pair's gate-source voltage 0.82
       to 0.84 V, leaving the tail 45 to 70 mV.
     - serious
     - Pair body tied to its common source in an isolated p-well.
     - tail_margin row (cmp_speed at ss_1v71_0c)
   * - DR13
     - Sample switch PMOS leaks in hold at ff, 1.71 V, 70 C with the input
       at 1.70 V (hand estimate up to 1 LSB).
     - serious
     - Droop measured at that crossing against 0.1 LSB, with a longer PMOS
       or a T-switch as the remedy.
     - switch_droop row (switch bench at ff_1v89_70c, vdd 1.71 V)
   * - DR14
     - Start-up time counted from the start of a 100 us ramp fails by
       construction, and a measure started after it may never trigger.
     - serious
     - Each case is timed from the moment the supply is final or the dead
       start is released, as max(0, last time outside the band minus that
       origin).
     - startup, tests of settle_time
   * - DR15
     - Disabled trims add 0 to 0.875 Cu that the fixed gain units do not
       follow, so the residual swings to +0.17 % and -0.13 % at the trim
       extremes.
     - minor
     - The 0.1 % budget holds at mid trim code, and the swing is printed.
     - dac_gain at trim codes 000, 100 and 111

2. Second review
----------------

A second reading of the architecture against the requirements found two more
cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - No bench uses an extracted array. With 240 fF of drawn top-plate
       routing instead of the estimated 40 fF, codes 64 and 960 move by 3
       LSB while dc_corners still passes on the schematic, and a cell with
       estimated wire loads can never match its layout in LVS.
     - serious
     - The drawn capacitors will form their own cell without switches or
       wire loads, in a configuration of kind analog, and its extracted
       netlist will load both sides in dc8, cmp_noise and dac_gain.
     - not built yet: the extracted_benches item of the pending list holds
       the rule until the array is drawn and extracted
   * - R2.2
     - A beta multiplier whose operating point is the dead state gives a
       start-up time of about zero, because every transient stays dead too.
     - serious
     - The startup bench fails unless the operating-point tail current at
       each corner lies within a stated band around its design value.
     - startup, which fails unless tail_op_ua lies within 6.7 to 26.8 uA

3. Review of the first cut
--------------------------

The first transistor-level cut was read as netlists and waveforms: one
conversion at ss, a fixed-seed mismatch run of the comparator core, and runs
at the crossing of fast and hot with low supply. Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff_1v89_70c with vdd at 1.71 V a top plate held near 1.70 V leaked
       about 1 uA through the T-switch's top-side PMOS, whose gate was only
       10 mV above its source while the middle node sat near 0.4 V. dac_gain
       read a step error of 0.95 LSB, and the switch_droop row, which holds
       the plate at 1.10 V, missed it.
     - serious
     - In hold the middle node is pulled to vdd and the top-side PMOS's gate
       is kicked about 0.43 V above vdd by a boost inside the switch cell.
       A new row holds a plate at 1.70 V over a whole conversion, with the
       input at 0.50 and at 1.70 V.
     - switch_droop_high row (switch at ff_1v89_70c, vdd 1.71 V), dac_gain
       and dc8 at that crossing
   * - R2
     - cmp_noise added an assumed 1.0 mV rms for the latch, so part of the
       comparator_noise figure came from no simulation.
     - serious
     - The latch is held in its integration phase and its own devices' .noise
       is referred to its input by the simulated transconductance, weighted by
       the simulated integration time, and referred through the simulated
       preamplifier gain.
     - cmp_noise (comparator_noise row, every corner), tests of
       post_cmp_noise
   * - R3
     - The review's 30 fixed-seed samples of the comparator core at tt gave
       -12.7 to +4.2 mV of offset, about 2 LSB sigma, and no bench measured
       it.
     - minor
     - A DC sweep of the comparator with the latch held, run without mismatch
       against 0.2 LSB and with 30 fixed seeds at three corners, printed.
     - cmp_offset (comparator_offset and comparator_offset_spread rows)
   * - R4
     - The ACM script's Early voltage, fitted per unit length through the
       origin, gave the 0.5 um pair 4.8 V instead of 8.1 V.
     - minor
     - An affine V_A(L) over lengths that bracket the pair, read at its
       length.
     - test_acm_gain (predicted against simulated gain within 7 %)
   * - R5
     - dac_gain read 253.9 for the 256 Cu capacitor against the unit, where
       the instance sizes give 254.2, and the difference was not traced.
     - minor
     - The array bench read 254.16 on the schematic and on the first
       layout's extraction at tt, so the capacitors are right. The spare array of dac_gain was
       measured by integrating its top-plate current over a step late in a
       long transient, which the time points bent by 0.3 to 1.2 %. It is
       now measured by AC and read 254.16 on that extraction. With the
       gain units re-sized the sizes give 253.66, and dac_gain reads 253.62.
     - array bench (b8_over_b0), dac_gain (c256_over_c1) at tt_1v80_27c

4. Review of the drawn array
----------------------------

The drawn array, the model and the logic flow were reviewed with small Magic
runs of test geometry before the array was drawn. Its findings are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A met3 bottom-plate track between 5 um units needs a pitch of about
       8 um, because Magic keeps other met3 1.2 to 1.34 um from capm.
     - serious
     - Bottom-plate tracks on met2 under the plates, reached by a via2 beside
       each capm, on a 7.5 um pitch.
     - drc of signoff/cdac_array.toml (KLayout and Magic's full rules)
   * - D2
     - A met4 grid over the array put 140 fF from the top plate to ground,
       which the model left out.
     - serious
     - Straps in one direction only, crossing the dummy ring on met5, and
       bottom plates that shield the channels. The array bench prints the
       top plate's capacitance to ground for the model and for the gain
       units' sizing.
     - array bench, top_ground_ff (79.6 fF at every corner); the model
       bench reads it on both sides, and the agreement bench checks the
       model's residual gain error against dac_gain's (own row
       model_gain_check)
   * - D3
     - No check covers the trim gating. trim_msb[0] gating the Cu/4
       capacitor moves every code below 512 by 0.375 LSB at trim code 100,
       and every bench of this release still passes.
     - serious
     - The logic bench will check each trim output against its own pin and
       its own side's bit at every trial for all 64 codes, with the trims
       weighed in its ideal DAC, and such a slip becomes the logic fault.
     - logic_sim (every trim output against its own pin and side's bit at
       every trial, 64 of 64 codes), fault trim_gating
   * - D4
     - A strap crossing a bottom-plate wire adds about 0.2 fF, so it cannot
       serve as the layout fault.
     - minor
     - The planted fault puts one unit of the 128 Cu capacitor on the 64 Cu
       net.
     - fault array_miswired_unit, caught by array_dnl (1.94 to 1.98 LSB)
   * - D5
     - A capacitor slip in the array's schematic cannot move a model figure,
       because LVS stops it before the model reads the extraction.
     - minor
     - The circuit fault that must move a model figure goes into a block
       that feeds the model, such as the preamplifier.
     - fault preamp_tail_slip (the preamplifier's tail device 6 um wide
       instead of 60 um), caught by the model's own row sndr_nominal
   * - D6
     - The extracted array adds about 1,250 MIM instances and their inner
       nodes to every top-level run.
     - minor
     - The flat extraction has 625 instances a side and no inner node. dc8
       with it took 24.5 minutes at tt and 24.7 minutes at ss, against 18.4
       and 19.3 with the schematic array, so the converter's benches load a
       reduction with one instance for each capacitor group and all of
       Magic's coupling capacitors, checked against Magic's areas and
       perimeters. The array's own sign-off keeps the flat extraction. In
       CI dc8 then took 23.3 to 24.4 minutes and the whole check 25.1. With
       the three agreement runs of the third release the check took 37.1
       minutes, dc8 23.4 to 25.0 and agreement 25.9 to 27.4 (README,
       section 5).
     - dc8 run times in design note 5.6 and in the README, tests of
       layout/reduce_extraction.py
