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

5. Review of the third release
------------------------------

The signed-off third release was read as netlists and waveforms: one
full-scale conversion at each corner with every switch, driver, plate and
comparator node saved, the model refitted independently, the placement table
under process gradients, and a profile of the top-level transient. Its
findings are listed below. The figures of the failing cases are the review's
own, and the runs that cover them are named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The boosted PMOS of the sample switch holds its gate near 2.35 V, and
       when the MSB trial pulls a low top plate to about 0 V its oxide sees
       2.34 to 2.38 V for 4.8 to 8.1 ns on every full-scale conversion.
     - serious
     - The bootstrapped input switch of the fifth release. With the
       drivers of T2 the low top plate dips by at most 12 mV at the MSB
       trial, so the boosted PMOS now holds at most 1.886, 1.840 and
       1.914 V at tt, ss and ff.
     - Fixed in the fifth release: the bootstrapped switch's gate rides
       at most vdd above the input, and its boosted devices hold at most
       1.95 V for 1 ns at every corner (design notes 1.8 to 1.13). Stress
       bench at tt, ss and ff, every row of the sample switches met
   * - T2
     - Bottom plates fall to -0.45 V at ff and -0.64 V at ss, and a low top
       plate below ground for 5 ns, when the 256 Cu and 128 Cu bits change on
       one edge, because the falling bit's NMOS leads the rising bit's PMOS.
     - serious
     - One driver a bit, its output gates ramping at about 0.1 V/ns
       through a limiter, with fingers set by each bit's capacitance and
       corrected for the top plate's loading, so the two plates of a
       trial move together (design notes 2.8 to 2.12).
     - stress bench, rows stress_analog_* at every corner (bottom plates
       down to -0.080 V, design note 2.12); dac_gain step error
   * - T3
     - The gain-unit drivers' PMOS drains follow the input during sampling
       while their well sits at vref, a forward bias of up to 0.52 V.
     - serious
     - gain_driver, whose output PMOS has its well on vdd and whose
       gates are held at vdd and vss while samp is high, with no series
       enable device (design note 2.14).
     - stress bench, rows stress_analog_vbs_held and
       stress_analog_vbs_peak at every corner; a DC sweep over 0.476 to
       1.724 V at every corner and at ff with 1.71 V (design note 2.14)
   * - T4
     - A 16 us cut of dc8 at tt with reltol = 1e-3 read 511, 61 and 511 for
       960, 64 and 533.
     - serious
     - None in the logic. The cycle counter's flip-flop loses its state
       within one time step of the kit's dfrtp at reltol = 1e-3, and the
       logic alone on an ideal clock fails the same way, so the finding
       is a solver error, not a race. reltol stays at 1e-4 (design note
       4.7).
     - dc8 and stress at every corner (every code exact, stress reads
       1023 and 0); exploration runs of design note 4.7
   * - T5
     - The switch's phase logic and the comparator's set-reset stage
       overshoot to 2.05 to 2.09 V at ff, 1.89 V for about 1 ns an edge.
     - minor
     - The set-reset stage is rebuilt and its nodes carry MOS gate
       capacitors (design notes 3.10 and 3.11). The switch's phase logic
       is replaced with the switch in the fifth release.
     - stress bench: the analog rows are met at ff_1v89_70c, and the
       bootstrapped switch's phase logic meets the peak rows there (least
       margin 41.4 mV, |VDS| of a loaded delay stage, design note 1.10)
   * - T6
     - The top-level transient is slow and large, and CI took 37 to 39
       minutes on 8 cores and 86 minutes beside other work.
     - minor
     - option klu and option bypass=1 in the transient decks' control
       blocks, and one driver a bit (408 driver MOSFETs instead of
       1,040).
     - whole dc8 with and without the options at ss and ff (design note
       5.7); run times of CI on 8 and 2 cores in the README
   * - T7
     - The trim banks are not binary (0.267, 0.146 and 0.085 Cu with their
       wiring), and the trim assumes 0.125 LSB a step.
     - minor
     - The trim takes the bank weights of the extracted array and averages
       the code-512 transition.
     - open, sixth release; datasheet section 8 gives these weights at
       tt_1v80_27c and states 0.125 LSB as the procedure's assumed step
   * - T8
     - The agreement row cannot see a 1 LSB gain error in the model, because
       the inputs sit at code centres.
     - minor
     - None needed.
     - model_gain_check row (agreement bench, 0.05 %)
   * - T9
     - The comparator offset sigma of 8.45 mV over seeds 1 to 30 is not
       reconciled with 6.74 mV over 300 seeds.
     - minor
     - The figure is stated with its seed count, the difference traced, and
       the datasheet given the 300-seed sigma.
     - open, sixth release
   * - T10
     - Three centre dummies where the README names one, the met5 bar over
       bare field (34 fF to the substrate).
     - minor
     - The bar runs over the dummy ring's upper row (design note 2.16),
       the dummies are described as drawn, array.dnl_lsb is stated in LSB
       of one side (1 Cu), and the cell is a routing keep-out for the level
       above. With the gain units sized again one dummy is left near the
       centre.
     - signoff run signoff/cdac_array.toml (SIGNOFF PASS, fault caught);
       README section 6 and datasheet section 9
   * - T11
     - The set-reset stage's stacked nodes are kicked to -0.20 V and float,
       so the upper NMOS holds 2.00 V at tt and 2.10 V at ff.
     - serious
     - A set-reset stage of buffered, cross-coupled inverters with no
       stacked node (design note 3.10).
     - stress bench, rows stress_analog_vds_held and
       stress_analog_vds_peak at every corner

6. Review of the plan's sections 12 to 16
-----------------------------------------

The plan's sections on device voltages, the bootstrapped switch, the drivers,
simulation speed and the drawn comparator were reviewed in turn. Its findings
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The bootstrapped switch's pull-down cascode sees about 2.1 V at ff and
       2.3 V at ss while sampling a 1.70 V input, if the node under it floats.
     - serious
     - That node is held at vdd while the switch is on (MPH), so the
       cascode holds at most the input less 0.1 vdd while sampling. On the
       opening edge the node falls at once while the gate is still high,
       which no 1.8 V cascode survives, so the cascode is a 5 V native
       nfet_05v0_nvt with its gate on vdd (design note 1.11).
     - stress bench at tt, ss and ff, every row of the sample switches
       met, the cascode judged against its own 5.5 V range
   * - P2
     - The boot capacitor is uncharged at the first conversion after reset.
     - serious
     - The logic holds samp and cmp_clk low while rst_n is low, and the
       first edge after release starts a whole conversion. The switch's
       charger needs no clock, so the capacitor fills in any reset of
       100 ns or more (design note 1.8, finding V3).
     - logic_sim and logic_reset (reset sequence and first conversion
       checked); dc8 at tt, ss and ff, whose first conversion after reset
       is exact (datasheet section 3)
   * - P3
     - cmp_noise reads the latch's device noise by instance name, which an
       extraction renumbers.
     - serious
     - The latch's noise becomes the sum over every device under its
       instance.
     - open, sixth release
   * - P4
     - A stress row on the 1.95 V limit would fail on edge overshoot, which
       the kit's own standard cells show at their 1.95 V corner.
     - serious
     - The bench judges the level held for 1 ns against 1.95 V and the
       peak against five kit inv_2 at fanout four at ff with 1.95 V
       (2.012 V for |VGS| and |VGD|, 1.997 V for |VDS|), and leaves the
       standard cells of sar_logic out with that reason (design note
       5.9).
     - stress bench (held and peak rows); inv_chain run once at -40, 70
       and 100 C, recorded in design note 5.9

7. Review of the fifth release's switch
---------------------------------------

The bootstrapped switch departs from the plan in its charger and its
pull-down cascode, so it was reviewed again by one reviewer who had no part
in it. About 70 plain ngspice decks of the switch with 512 Cu on its plate
were run, at the three corners of the limits, the skew corners sf and fs,
supplies of 1.71 and 1.89 V and temperatures of 0 and 70 C, with inputs
stepped during hold, at closing and while closed, short holds, runt samp
pulses and boot capacitors that start empty. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - After a long reset the held plate drifts to its leakage level, 0.18
       to 0.26 V, and a first sample of a 1.7 V input at ss, 1.89 V, 70 C
       puts 1.957 V on the 10 um switch's oxide at the plate end for 1 ns.
       In normal operation the margin there was 13 mV.
     - minor
     - A 14 um switch, whose lower Ron/(1 kOhm + Ron) drops less of a step
       across it: 1.910 V in the same case (design note 1.12).
     - stress bench at tt, ss and ff; the reviewer's deck of the case run
       again with the 14 um switch
   * - V2
     - The oxide limit holds only with the 1 kOhm source of the benches. A
       1.2 V step while closed through 300 Ohm gives 1.981 V held, and
       through 50 Ohm 2.304 V, with MPT forward-biased by 0.159 V.
     - minor
     - The datasheet states a source resistance of at least 1 kOhm per
       input as an operating condition.
     - datasheet section 4.1
   * - V3
     - A boot capacitor that starts empty fills to 90 % in 31 to 36 ns and
       to 99 % in 52 to 60 ns, because base rises with boost until the weak
       base pull-down drains it. After a 5 ns hold a 1.7 V input samples as
       0.783 V at ss, and the charger's junction is forward-biased by 0.204 V
       at ff. The dc8 bench starts from an operating point with the capacitor
       full, so it never tried this.
     - minor
     - The datasheet states that rst_n must stay low for at least 100 ns
       after vdd is in range.
     - datasheet sections 3 and 4.1

Checked and found sound: every device limit at the fourteen conditions
with the 10 um switch (least margin 13 mV, |VGD| of the switch at ss,
1.89 V, 70 C), the native cascode at most 3.02 V against 5.5 V; the gate
1.657 to 1.790 V above the input; holds of 2 and 5 ns and samp pulses of
0.5 to 4 ns, after which the gate always returns to vss; a held error of
-0.74 to -1.06 mV that varies by at most 95 uV over the input range and by
at most 53 uV with the previous input. In the logic (read, not simulated)
rst_n has no synchroniser, so a release inside the flops' recovery window
can give samp one or three cycles, which still settle, or a runt pulse,
which the switch tolerates. The charger PMOS leaks 77 nA with its gate on
its source at ff, 70 C for a 1.7 V input, which lowers the gate by 92 mV over
a sampling phase and moves the sample by -68 uV; no limit is touched. Not
checked: the whole macro, the gain switches and DAC drivers, mismatch,
layout, the supply ramp at power-up, the gate-to-body voltage, and the
reset sequence at gate level.

