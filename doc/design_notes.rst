.. ==============================================================================
.. design_notes.rst    Design failures met, their causes and fixes
.. ==============================================================================

Weilo design notes
==================

Each note below records a failure met while the first transistor-level cut was
designed, its cause and its fix, with the run that showed it. Runs named as
plain ngspice were exploration decks outside the project.

1. Sampling switch
------------------

1.1 Hold droop of a plain transmission gate
   A low-threshold PMOS of 10/0.35 um leaked 358 nA in hold at ff, 1.71 V,
   70 C with the input at 1.70 V and the top plate at 1.10 V (plain ngspice),
   against about 1.4 nA for 0.1 LSB over 4 us. The cause is a gate-source
   voltage of zero together with short-channel DIBL. A longer PMOS that leaks
   little enough pushes Ron above 4 kOhm. Fix: a T-switch. In hold its middle
   node is pulled into a diode-connected NMOS to vss, because the switch has
   no reference pin, so both output devices see reverse gate drive. The switch
   bench at ff_1v89_70c with vdd 1.71 V gives a droop of 1e-4 LSB.

1.2 Charge injection adds to the fixed capacitance
   The first dac_gain run at tt gave a residual gain error of -0.16 % at trim
   code 100 with gain units sized from the capacitive fixed load (88 fF a
   side). The channel charge that the switch's output gate releases depends on
   the input, and acts as about 84 fF of further fixed capacitance. Fix: gain
   units sized from the measured residual of dac_gain, not from the capacitive
   estimate. The effective fixed capacitance, about 170 fF a side, exceeds the
   architecture's 150 fF budget, and the gain units absorb it. A dc8 run at tt with
   the first, smaller gain units read 63 for code 64 and 961 for code 960,
   as a residual of -0.16 % predicts.

1.3 Residual gain error over the corners
   Gain units sized for zero residual at tt left +0.108 % at ss_1v71_0c and
   -0.082 % at ff_1v89_70c (dac_gain), against a budget of 0.1 %. The switch's
   injection and the preamplifier's capacitance do not follow the MIM corner,
   while the gain units do. Fix: the gain units were set to centre the
   residual over the three corners (5 x 8.03 um each, with the 256 and 128 Cu
   fillers lengthened to match), which gives +0.001, +0.095 and -0.095 %.
   Note that the first correction went the wrong way, because a positive
   residual means over-compensation.

1.4 Leak from a high top plate
   At ff_1v89_70c with vdd at 1.71 V, a top plate sampled at 1.70 V fell by
   32 LSB over a conversion (switch bench, row switch_droop_high, first-cut
   switch), and dac_gain at that crossing read a step error of 0.95 LSB 50 ns
   after a move. The top-side PMOS of the T-switch had its gate at vdd, only
   10 mV above its source, while the diode of note 1.1 held its drain near
   0.4 V, so it leaked about 1 uA. The switch_droop row holds the plate at
   1.10 V, the case that the T-switch protects, and missed it. No length of a
   low-threshold PMOS that keeps Ron under 1.6 kOhm brings the leak down to the
   1.3 nA that 0.1 LSB allows, and a regular-threshold PMOS has the dead band
   of DR2. Fix: in hold the middle node is pulled to vdd, and the top-side
   PMOS's gate (pg) is pulled to vdd and then kicked about 0.43 V above it at
   ff, 70 C, 1.71 V (0.46 to 0.51 V at 1.89 V). Most of the kick is the
   channel charge that the pull-up releases when it turns off (0.36 V), and
   a 1 x 1 um MIM capacitor adds the rest. The switch bench at ff_1v89_70c
   with vdd 1.71 V then gives 0.0004 LSB for row switch_droop_high, and
   dac_gain at that crossing gives a step error of 0.003 LSB.

1.5 Building the gate boost
   Six attempts failed before the boost held, all seen in plain ngspice
   decks of the switch with 512 Cu at ff, 70 C.

   - An NMOS pre-charge brought pg only to vdd less a threshold, about
     1.1 V, so the PMOS stayed on until the kick 14 ns later and the plate
     followed the disturbed middle node by 5 mV. The gain units start to
     drive 4 ns after opening, so the switch must open at once. Fix: a
     high-threshold PMOS pulls pg to vdd within 0.7 ns.
   - With its well at vdd, that pull-up's drain junction was forward-biased
     by the kick and leaked 5.7 nA. Fix: its well (vb) follows the higher of
     vdd and pg through a low-threshold PMOS.
   - The floating well was lifted to 2.37 V through the pull-up's drain
     junction while the pull-up's gate sat at 0 V. Fix: a clamp holds vb at
     vdd until the kick.
   - The middle node, pulled to vdd after pg was released, coupled through
     the PMOS's gate overlap, so the boost depended on the input. Fix: two
     gate delays, so that the middle node is at vdd before the pull-up lets
     go.
   - The stack node of the NAND behind MP1 floated 0.12 V below vss for 1 us,
     which put 2.01 V across an off NMOS at 1.89 V. Fix: a narrow bottom
     NMOS.
   - With a 4 um pull-up the top plate's charge injection rose 0.40 mV more
     between inputs of 0.575 and 1.625 V than with the first cut at ff, 70 C,
     1.89 V, which moved dac_gain's residual at ff_1v89_70c from -0.095 % to
     -0.138 %. Fix: an 8 um pull-up, whose faster edge cuts the excess to
     0.24 mV and the residual to -0.122 %. The gain units still have to be
     sized again for this switch.

1.6 Voltages and currents of the boost
   Plain ngspice decks of the switch with 512 Cu at ff, 70 C, 1.89 V gave
   these figures for the boosted switch, and none of them is a fault that was
   mended. The worst sustained oxide voltage is the boosted gate against a
   plate at 0.5 V, 1.90 V at the kick and 1.82 V after 4.2 us. The drain of
   the boosted node's pull-down cascode sits 2.40 V above the substrate, a
   reverse-biased junction. Logic nodes of the phase logic overshoot to at
   most 2.06 V for at most 1.2 ns an edge, against 1.95 V in the first cut.
   With the middle node at vdd in hold, the input-side PMOS leaks up to
   1.7 uA a switch into a low input at ff (5 nA at tt). The input is not
   sampled then, so no code moves, but the source sees that current.

1.7 The switches kick the input above the supply
   With the drivers and latch of this release every analog stress row is
   met at the three corners, but at ff_1v89_70c with vdd at 1.71 V the gain
   switch's PMOS (xdacn.xgsw.xmpg8) peaks at 0.131 V of forward bias against
   0.1 V, and at ss_1v71_0c it is met by only 1.7 mV (stress bench). When the
   switches open, the input-side gates dump their charge into the input
   through the 1 kOhm source, and a 1.699 V input rises by about 0.1 V for a
   fraction of a nanosecond, above a 1.71 V supply. About 1 pF of MIM from
   each input to vss in weilo_adc absorbed the kick (a margin of 45 mV at
   that crossing), but it also changed how the T-switch's channel charge
   divides between the input and the top plate, which the gain units were
   sized on. The top plate held at a 1.70 V input moved by 0.6 mV, and dc8
   at ss_1v71_0c read 65 and 959 for codes 64 and 960, the agreement bench
   a difference of 1 LSB (CI run of `make check` on 8 cores). The capacitor
   was removed. Not fixed: the crossing is listed in signoff/pending, and
   the bootstrapped switch of the next release, whose gate follows the
   input, replaces the T-switch's input-side gates.

1.8 A pumped charger holds nothing through a reset
   The charger of the plan, an NMOS whose gate a cross-coupled doubler lifts
   to about twice vdd, charges the boot capacitor only after an edge of its
   pump. With the switch held in hold from the start, as through a reset,
   the pump sat at its static level and the capacitor held 5 mV, so the
   first sample of a 0.5 V input reached 0.449 V (plain ngspice deck of the
   switch with 512 Cu at tt). Fix: a PMOS charger from vdd to boost, with
   its gate on the switch's gate and its well on boost. It is on whenever
   the switch is off, with no clock, and is off while boost is above vdd.
   From empty the capacitor fills to 99 % in 52 to 60 ns, because base
   rises with boost until the weak base pull-down of note 1.9 drains it, so
   rst_n must stay low for at least 100 ns (review of the fifth release,
   V3).

1.9 Boost and base dragged below ground at opening
   With a 10 x 10 um capacitor, a 1 um PMOS from boost to the gate and base
   pulled to vss at once, opening the switch dragged boost and base down
   together: base reached -0.33 V and the charger's vdd-side junction was
   forward-biased by up to 0.46 V (plain ngspice, tt, inputs of 0.5 to
   1.7 V). Between MIN turning off and the base pull-down taking hold, boost
   and base float as a pair with little capacitance to ground, and the
   gate's pull-down drags them through MPT and the gate capacitances. Fix: a
   20 x 20 um capacitor, MPT of 0.42/0.5 um, an 8 um charger that pins boost
   to vdd, and a weak base pull-down (0.42/1 um) that starts about 1 ns
   after the gate has fallen, so base falls over tens of nanoseconds while
   the charger keeps up. The charger's forward bias is now 40 to 80 mV at
   the three corners (stress bench), against 0.1 V.

1.10 A long inverter with no load overshoots its rail
   The first delay stages, 0.42/1 um inverters that drove only the next
   gate, kicked their outputs 0.2 V past the rail on the edges of samp and
   forward-biased their own PMOS drains by 0.21 V at ss (plain ngspice).
   The channel charge of a long device that just turned off is large
   against so small a load. Fix: 0.42/0.5 um stages, each loaded by NMOS
   and PMOS gate capacitors. With 1/1 um capacitors the hold edge from the
   logic's flop still kicked sampdb 0.1 V below vss at ff_1v89_70c, 3.4 mV
   inside the |VDS| peak limit (stress bench), and with 2/1 um capacitors the
   least peak margin of the switch rows there is 41.4 mV.

1.11 The pull-down cascode
   A cascode with its gate on vdd cannot take the gate down within 1.95 V.
   When the clocked pull-down turns on, the node below the cascode falls at
   once, while the gate still sits a boost above the input. Even if that
   node stayed at vdd less a threshold, the cascode would hold 2.1 to 2.2 V
   for a 1.7 V input. Three cascodes were tried (stress bench at tt, ss and
   ff).

   - A 0.5/0.15 um nfet_01v8: |VDS| peaks at 2.84 V at tt for about 0.2 ns
     on each opening (row stress_switch_vds_peak, -842 mV), while its level
     held for 1 ns stays within 1.95 V.
   - A 1/0.5 um nfet_g5v0d10v5, whose range in the kit's device details
     allows |VGS| of 5.5 V and VDS of 11 V but no forward body bias: its
     drain, the switch's gate node, sits 0.8 to 3.6 mV below vss for 1 ns
     when samp rises and when the plates step in hold, and peaks at 9.0 to
     19.0 mV of forward bias (rows stress_switch_vbs_held and _vbs_peak).
     No pull-down holds a node that is kicked below vss exactly at vss.
     Releasing the clocked pull-down half a nanosecond after MPH made it
     worse: the node floated at the opening edge and MPH's gate kicked it
     0.21 V above vdd.
   - A 1/0.9 um nfet_05v0_nvt with its gate on vdd, whose range allows
     5.5 V on every terminal pair and 0.3 V of forward body bias. While the
     switch is on its source sits at vdd, and the body effect raises its
     threshold so far that it leaks 6 pA at tt and 0.12 nA at ff, 70 C (plain
     ngspice, 1.6 V across it), 0.13 mV of gate over a sampling phase.
     Every row of the switch is met. The larger leak of the boosted node is
     the charger's, 77 nA at ff, 70 C with a 1.7 V input, which lowers the
     gate by 92 mV over a sampling phase and moves the sample by -68 uV
     (review of the fifth release).

   Fix: the 5 V native cascode. A native device gated by sampb instead of
   vdd let the gate node float from the fall of samp to the kick, and its
   gate-drain capacitance took the gate to -0.13 V, so its gate stays on
   vdd.

1.12 The oxide at the plate end of the switch
   The gate rides a boost above the input, and while the plate follows a
   full-scale step the switch drops Ron/(1 kOhm + Ron) of the step, which
   adds to the oxide voltage at the plate end. With a 2 um switch |VGD|
   reached 2.02 to 2.04 V for tens of nanoseconds at ss and tt, and with a
   4 um switch 1.99 V at ss, 1.89 V, 0 C (plain ngspice, inputs stepping
   from 0.5 to 1.7 V), and with an 8 um switch and the native cascode
   1.954 V at ss, 1.89 V, 0 C. A 10 um switch kept 1.925 V there, but the
   design review found 1.957 V at ss, 1.89 V, 70 C on the first sample
   after a long reset, when the open plate has drifted to its leakage level
   of 0.18 V (finding V1). Fix: a 14 um switch of two fingers round a drain
   on the plate, which gives 1.910 V in that case and 1.885 V from a 0.5 V
   plate at ss, 1.89 V, 0 C (plain ngspice).

1.13 A switch left half on by MPX
   The model's injection run at ff_1v89_70c read a sampled level of 1.5026 V
   for a 1.7 V input, and 1.3587 V for 1.5 V in one seed, so the model's
   SFDR fell to 62.6 dB, 3 of 10 seeds below 72 dB. The input of that run
   steps as the switch closes. Base then rose fast through MIN, boost with
   it, and the gate lagged boost
   behind the 0.42/0.5 um MPT by more than a threshold, so the 2 um MPX
   lifted pgate, turned MPT off and left the gate at 2.2 V (ngspice on the
   run's own deck). Fix: MPX of 0.42/0.15 um against MNX of 1/0.15 um, so
   pgate stays on base while the gate catches up. A plain ngspice deck that
   steps the input as the switch closes now samples every level at
   ss_1v71_0c, tt_1v80_27c and ff with 1.71 V and 70 C, and the model at
   ff_1v89_70c reads an SFDR of 81.9 to 86.5 dB over its 10 seeds (`signoff
   sim signoff/weilo.toml model --corner ff_1v89_70c`).

1.14 Gain units sized again for the new switch
   With the gain units of the fourth release (2.092 Cu) the bootstrapped
   switch left dac_gain at +0.306, +0.310 and +0.302 % at tt, ss and ff, an
   over-compensation of 85 fF a side, because the T-switch's charge
   injection had stood for about 84 fF of fixed capacitance. Fix: each gain
   unit 0.801 Cu smaller (1.291 Cu, two MIM pieces of 1.965 um and the
   metal plate), the fillers of the 256 Cu and 128 Cu capacitors lengthened,
   and the array drawn and signed off again. dac_gain then reads +0.014,
   +0.017 and +0.010 % with the 8 um switch, and +0.005, +0.010 and +0.001 %
   with the final 14 um switch (CI run of `make check`). The residual now moves by 0.008 % between the
   corners, against 0.18 % with the T-switch, because the fixed capacitance
   that is left scales with the array.

2. Capacitor DAC
----------------

2.1 Slow DAC steps
   The first dac_gain run at tt left 3.5 LSB of step error 50 ns after an
   896 LSB step, and a plain ngspice single-side step at ss left 100 LSB.
   A bit that rises is first dragged below vss through the top plate by the
   MSB that falls with it, and the 2 um PMOS of each driver unit could not
   recover in time. Fix: 6 um PMOS units, repeated 12, 8, 4 and 2 times on
   bits 8 to 5. The second run at tt left 0.0004 LSB.

2.2 A bench that drove a plate above the rail
   The first dac_gain bench (at tt_1v80_27c) moved the largest sampled input
   to the code-64 state, which drives one top plate to 1.89 V, above a 1.8 V supply, and the
   junctions of the switch bent the measured DAC weight to 0.93. Fix: the DAC
   weight is measured with a zero input, where both plates stay inside the
   rails.

2.3 Mismatch of one-instance binary capacitors
   In the models that the sign-off runs load, cap_mim_m3_1 takes its
   multiplier as mult, not MF. The kit's symbol writes MF and m, so the
   capacitance multiplies correctly (dac_gain at tt reads c256_over_c1 =
   254.13 for a 253-unit instance plus its 1.13-unit filler), but a 253-unit
   instance draws one unit's mismatch for all its copies. Fix: the schematic
   of cdac_array gives each instance an own format that writes mult equal to
   its count, and the extracted array has one instance a unit.

2.4 Top-plate capacitance of the first drawn array
   The first layout of cdac_array had 5.4 um bottom plates with 2.3 um
   channels between them, and 1.2 um met4 straps that crossed both dummy rows
   to a met4 bar. Its extraction gave 195 fF from the top plate to ground and
   an array_dnl of 0.13 LSB (array bench at tt_1v80_27c). The straps coupled
   to the dummies they crossed, and the strap edges over the channels coupled
   to the substrate and to the met2 tracks below, most of all per unit on the
   sparse nets. Fix: the straps rise to met5 to cross the dummy ring (139 fF),
   they are 0.6 um wide (129 fF), and each bottom plate fills its slot but for
   a 0.4 um slit, which shields the channels and the tracks. The same run
   then gave 84.9 fF and 0.030 LSB. Nine spare dummies under the straps
   added about 11 fF of that. Eight of them now end the outer columns, where
   each strap stops at its column's last active piece, and the run gives
   76.3 fF and 0.035 LSB.

2.5 Pieces below the kit generator's minimum
   Magic's cap_mim_m3_1 generator draws nothing under 2 x 2 um, while the
   Cu/8 and Cu/16 trims are 1.67 and 1.14 um and a filler can be smaller
   still. Fix: the layout script paints capm, its contacts and the met3
   plate directly to the kit's rules (capm at least 1.0 um), and Magic
   extracts each piece as sky130_fd_pr__cap_mim_m3_1. The sizing script
   stops on a filler under 1.0 um.

2.6 Charge integral of the spare array
   dac_gain read c256_over_c1 = 251.71 on the extracted array at
   tt_1v80_27c, while the array bench read 254.157 from an AC run. A plain
   ngspice deck with the same extraction read the 1 Cu plate within 0.04 %
   of AC when its step came early in a short transient, and 0.4 % low when
   the step came at 12.9 us of a transient with a 2 ns step limit, as in
   dac_gain. The integral of the top-plate current over a 20 ns ramp depends
   on where the time points fall. Fix: the spare array of dac_gain is
   measured by three AC runs after the transient, and reads 254.16 (dac_gain
   at tt_1v80_27c).

2.7 Residual gain error spread over the capacitor corners
   With the boosted switch and the extracted array, and gain units of MIM
   alone, dac_gain read a residual at trim code 100 of -0.178 % at tt,
   -0.050 % at ss and -0.320 % at ff (gain units of 1.588 Cu), and
   +0.018 %, +0.153 % and -0.133 % once they were enlarged to 2.062 Cu. The
   spread of 0.27 to 0.29 % between ss and ff exceeds the 0.2 % window of
   row dac_residual_gain, so no size of MIM gain units meets it at every
   corner. The gain units scale with the capacitor corner, as the whole
   array does, while about 220 fF of the effective fixed capacitance (the
   switch and its charge injection, the preamplifier and the array's top
   plate wiring) does not, and its share of Ct grows as Ct falls. A switch
   whose top-side gate was cut to 65 % and input-side gate widened to 160 %
   narrowed the spread only to 0.260 % (dac_gain at the three corners) and
   raised Ron at ss_1v71_0c to 1455 Ohm, so it was not kept. Fix: each
   gain unit gets a metal part that does not scale with the corner, a
   16.4 um met4 plate on the top net between met3 and met5 plates of its
   own net, placed outside the MIM grid, which extracts to 50.6 fF. The
   MIM part supplies the rest of the gain unit's 2.092 Cu. dac_gain then
   reads +0.000 %, +0.076 % and -0.078 % at tt, ss and ff. The metal part
   also moves the 128 Cu capacitor's weight by about 0.1 LSB at ss and ff,
   and the array bench reads array.dnl_lsb of 0.025, 0.092 and 0.136 LSB.

2.8 One driver a bit
   The first three releases drove each bit with 6 um PMOS units behind an
   always-on enable device, repeated 12, 8, 4 and 2 times on bits 8 to 5
   (1,040 MOSFETs, 43 % of the macro's devices). The falling bit's NMOS, with
   vdd of gate drive, led the rising bit's PMOS, with vref in series with
   the enable device, so on a full-scale conversion b8 fell to -0.64 V at ss
   and a low top plate went below ground (stress bench on the third release,
   note 5.8). Fix: one cdac_driver a bit, an inverter chain powered from
   vref with its output fingers set by its capacitance and no enable stack.
   Its output gate swings 0 to vref and ramps at about 0.1 V/ns through a
   limiter, so the two plates of a trial move together, and the output PMOS
   well is on vdd. The drivers hold 408 MOSFETs a macro.

2.9 Fast pre-driver edges
   The first cut of the new driver switched its output gates in about 0.5 ns.
   b8's NMOS then pulled its charge before b7's PMOS moved, and the held
   plates' drivers carried the top plate's current, so b7 fell to -0.32 V and
   the held plates to -0.26 V (exploration deck of both sides' MSB trial,
   ff_1v89_70c). Fix: each pre-driver switches through a series limiter
   whose gate is static, an NMOS of L = 4 um with its gate at vref and a
   low-threshold PMOS of L = 2 um with its gate at vss.

2.10 A long pre-driver coupled into the trims
   A pre-driver NMOS of long channel, tried first as the limiter, coupled
   the plate's edge through its gate into the small trim drivers' gate node,
   which fell to -0.69 V, and a minimum level shifter slewed b8's large
   pre-driver gate over about 15 ns, so b8 moved two to four times slower
   than b7 (same decks, tt_1v80_27c and ss_1v71_0c). Fix: a short switch in
   series with the static-gate limiter of note 2.9, so the level shifter
   drives only the switches.

2.11 Limiter tracking over the corners
   A regular PMOS limiter of L = 0.35 um with its well on vdd changed its
   current by 0.59 and 1.82 times at ss and ff against tt, while the NMOS
   limiter changed by 0.88 and 1.08, so the rising plate led by 8 ns at ss
   and the falling plate led at ff (same decks). Fix: a low-threshold PMOS
   limiter of L = 2 um with its well on vref, without body effect, which
   changes by 0.70 and 1.27.

2.12 The top plate loads the smaller bit
   With finger counts in proportion to the capacitance, b7 lagged b8 by 2 to
   6 ns. In each trial the top plate loads the smaller bit of the switching
   pair by (1 + C/2Ct)/(1 - C/2Ct) against the larger, 5/3 for b7 against b8.
   Fix: b8 gets 0.6 of its proportional share of fingers and the bits below
   b7 get 1.3 to 1.6 times theirs. In the exploration decks of the whole
   macro with its logic, full scale at tt, ss and ff, the two MSB plates
   cross 0.6 V within 1.4 ns of each other at tt, at the same instant at ff
   and within 2 to 5.5 ns at ss, where the falling plate leads and the low
   top plate dips by at most 12 mV. Over the two judged conversions of the
   stress bench in the CI run, the binary, trim and termination plates stay
   within -0.080 and +1.27 V and the top plates within 0.489 and 1.727 V at
   the three corners.

2.13 Model bins of fingered devices
   A fingered nfet of 8 x 0.42 um carried 6.4 uA/um instead of 124 uA/um,
   and fingered pfets of 3.3 to 4.4 um in all stopped the run at 70 C with a
   negative saturation velocity (plain ngspice of the driver, every corner).
   Without wnflag the kit's models pick a device's bin by its total width.
   Fix: wnflag = 1 in the [spice] options of signoff/weilo.toml and
   crossings/crossings.toml, so the bin follows the finger width. It changes
   the bias mirror's only fingered device (4 x 2 um) by -11 % when alone,
   while the preamplifier's tail stays at 13.423 uA at tt (startup bench).

2.14 The gain-unit drivers' wells
   The gain units follow the input while the sample switch is closed, and
   their drivers' PMOS drains sat on them with the well at vref, so an input
   above about 1.5 V forward-biased the drains by up to 0.52 V (stress bench
   on the third release). Fix: gain_driver, whose output PMOS has its well
   on vdd and whose gates are held at vdd and vss while samp is high, with
   no series enable device. The first cut kept a series enable device in the
   PMOS gate's pull-down, whose inner node floated to -0.27 V at the start
   of sampling and gave 2.07 V of |VDS| for more than 1 ns (exploration deck
   of the whole macro at ss_1v71_0c). The pull-down now discharges into the
   enable node itself. A DC sweep (exploration deck of the gain-unit path,
   schematic) of the input over 0.476 to 1.724 V, the
   range and 4 % beyond it, forward-biases nothing at tt, ss and ff and at
   ff_1v89_70c with vdd at 1.71 V, where the worst case is the input itself
   0.014 V above the supply, and the gain-unit path draws 12.8 nA at
   1.724 V against 0.32 uA a driver before.

2.15 Residual gain error at ff with a low supply
   With the new gain-unit drivers dac_gain reads -0.0009, +0.0756 and
   -0.0862 % at tt, ss and ff, and -0.1048 % at ff_1v89_70c with vdd at
   1.71 V, against -0.095 % before. The old drivers' forward-biased drains
   drew about 80 nA from a high input through its 1 kOhm source, which left
   the sampled plate 81 uV low and stood for part of the cancellation. A
   copy of the new driver with its well on vref recovered +0.0035 %, while a
   50 % longer enable delay moved the residual by +0.0003 % and an output
   three times stronger by +0.0002 % (dac_gain at ff_1v89_70c, vdd 1.71 V),
   so no overlap is involved. dc8 at that crossing reads 961 for code 960
   and the other seven codes exactly (`signoff sim signoff/weilo.toml dc8
   --corner ff_1v89_70c --at vdd=1.71`), within the 2 LSB limit but no
   longer exact. Not fixed: the gain units are re-centred with the redrawn
   array of the next release, and the crossing is listed in
   signoff/pending.

2.16 The top plate's capacitance to the substrate
   The met5 bar that joins the straps ran 0.3 um beyond the dummy ring, over
   bare field, and the extraction put 34.3 fF from the top plate on the
   substrate and 45.3 fF on vss. With the bar moved onto the middle of the
   ring's upper row it puts 31.6 fF on the substrate and 58.8 fF on vss, and
   the array bench's top_ground_ff rises from 79.6 to 90.4 fF (`signoff run
   signoff/cdac_array.toml` before and after). Plain Magic extractions of the
   layout without its long met4 straps show that the straps hold 18.8 fF of
   the substrate part in both drawings, the bar about 12 fF over bare field
   and 9.2 fF over the ring, and the met5 risers and feed the rest. The bar
   keeps so much over the ring because the extraction moves onto a shield
   only the part of a wire's fringe that its model puts inside the 8 um side
   halo: a 100 um met5 line of 1.6 um width keeps 3.9 fF to the substrate
   over a met3 plate 8 um or 20 um wider on each side, against 8.9 fF over
   bare field (plain Magic).
   Fix: none beyond the bar over the ring. A met3 band on vss above the ring
   would take only another 1.5 fF off the extracted figure.

2.17 Script and test stops while the bar was redrawn
   `make layout` wrote no GDS, and build/layout/magic.log read "can't set
   reach: variable is array", because layout/cdac_array.tcl already keeps
   each row's track ends in the array reach. Fix: the upper end of each
   strap is held in strap_top. After `make layout extraction` alone,
   `python3 -m pytest -q tests` failed in tests/test_acm_gain.py, which
   reads build/netlist/preamp.spice. Fix: `make netlists` first, as
   `make test` does through `make all`, and then all 279 tests pass.

2.18 The gain-unit driver's delay node below vss
   With the bootstrapped switches samp carries less gate load than with the
   T-switch, whose phase logic had 2 um long devices on it, and its falling
   edge is faster. The 0.42/2 um pull-up of the gain-unit driver's enable
   delay then kicked its own output (late) about 0.1 V below vss, and its
   |VDS| peaked at 1.994 V at ff_1v89_70c, 2.8 mV inside the peak limit
   (stress bench, row stress_analog_vds_peak; 21.2 mV in the fourth
   release). The NMOS gate capacitor on late holds little charge while late
   is low. Fix: a 2/2 um PMOS gate capacitor on late as well, which gives
   48.6 mV there, the least analog peak margin now being 32.3 mV of |VGS| on
   a trim driver. The capacitor also slows the delay: the gain units now
   start to drive 7.0 to 10.3 ns after samp falls, against about 4 ns, still
   far inside the 208 ns before the first decision, and dac_gain's residual
   and step error did not move.

2.19 The array's planted fault stopped applying
   With the gain units sized again the placement table moved, and `signoff
   run signoff/cdac_array.toml` ended in SIGNOFF FAIL: the fault patch's hunk
   no longer matched (column -4, row 5 now holds a unit of b5). Fix: the
   patch moves the b7 unit at column -8, row 5 to the b6 net, and the run
   catches it again (array_dnl).

3. Comparator and bias
----------------------

3.1 Specific-current fit
   The first ACM fit (python3 -m weilo.acm at tt) gave a mobility of
   13.5 cm2/Vs. Far below threshold,
   leakage lowers gm/ID again, and those points fell inside the fitting window.
   Fix: the fit uses only points above the gm/ID peak, and gives 536 cm2/Vs.

3.2 Simulator mode
   Exploration decks without the kit's ngspice init file gave a tail of
   13.4 uA, while the startup bench at tt gave 11.98 uA. The init file changes
   how ngspice reads W and nf. Fix: the sizing script writes the kit's init
   file into its run folder, and the bias resistor went from 35 to 32 um
   (13.42 uA at tt).

3.3 Latch memory
   In a plain ngspice run at tt the latch resolved a 5 mV input toward its
   previous decision. The StrongARM outputs drove the stacked NMOS of the
   set-reset NAND gates, whose gate capacitance depends on the held state.
   Fix: they drive the grounded NMOS, and 0.2 mV against the previous state is
   decided correctly.

3.4 Model range of the start-up pull-ups
   A 0.42/20 PMOS stopped ngspice with a fatal BSIM parameter check in a run
   at the ss corner.
   Fix: 0.5/20 pull-ups.

3.5 Tail headroom at ss
   With the cascode-bias resistor at 89 um the tail's margin was 31 mV in
   cmp_speed at ss_1v71_0c. Fix: 110 um, which gives about 62 mV.

3.6 Preamplifier noise above its budget
   The preamplifier contributes 0.29 to 0.36 mV rms (cmp_noise at ss, tt and ff)
   against the architecture's 0.2 mV budget, while the total stays under the 0.5 mV
   limit. The small pair (W L about 1 um2, with L at most 0.5 um) adds 1/f
   noise, and its thermal noise is above the long-channel estimate. Larger
   output capacitors would only reach about 0.27 mV. Not fixed.

3.7 Early voltage of short devices
   The ACM script first fitted V_A/L through the origin from sweeps at 0.5, 1
   and 2 um, which read 8.1, 14.3 and 15.9 V (python3 -m weilo.acm at tt).
   The short device does not follow the per-length model, so the fitted
   9.5 V/um gave the pair 4.8 V instead of 8.1 V, and the script asked for a
   102 kOhm load. Fix: the sweeps bracket the pair at 0.35, 0.5 and 0.7 um
   (5.1, 8.1 and 11.2 V), and an affine V_A(L) is read at 0.5 um (7.8 V). The
   script now asks for 96.6 kOhm. For the preamplifier as built (6.71 uA a
   side, 92.5 kOhm) it predicts a gain of 7.70 against 8.10 simulated at tt
   (test_acm_gain), where the origin fit predicted 7.36. The rest of the gap
   is the ACM transconductance of the short pair.

3.8 Latch noise was assumed
   cmp_noise added a fixed 1.0 mV rms at the latch input, so part of
   comparator_noise came from no simulation. ngspice has no periodic noise
   analysis, and the integrating phase has no operating point of its own.
   Fix: the bench holds the latch pair's drains at the supply with the clock
   high, takes the latch devices' own noise at the held drains from .noise,
   refers it to the latch input by the simulated transconductance, and
   weighs it with sinc^2(f T), where T runs from the clock edge until the
   outputs' common mode has fallen by the threshold of a replica PMOS. This
   gives 0.71, 0.62 and 0.81 mV at the latch input with T of 90, 161 and
   61 ps (cmp_noise at tt, ss and ff, first with the schematic array and
   again in CI with the drawn array's extraction, equal to two digits). Flicker noise of the 2/0.15 pair,
   counted from 1 kHz, is close to half of that power. Referred through the preamplifier gain it adds 0.075 to
   0.10 mV, and the total is 0.33, 0.30 and 0.38 mV rms. The kT/C left on
   the integrating nodes by the reset devices, and noise during regeneration,
   are not in the estimate.

3.9 Comparator offset with mismatch
   The offset over 30 fixed seeds has a sigma of 8.5 mV at every corner
   (cmp_offset with --samples 30), against the architecture's estimate of
   about 5 mV. The preamplifier's pair (1.95/0.5 um) gives 8.7 mV of it, and
   the latch's input pair adds 2.1 mV referred through the gain. No row
   bounds it. Halving it needs about four times the pair's area, which the
   0.5 um length limit turns into a wider pair at a lower inversion level and
   more input capacitance. Not fixed.

3.10 Floating nodes of the set-reset stage
   The set-reset stage was two NAND gates of stacked NMOS. When a StrongARM
   output fell, its gate edge kicked the node between the stacked devices
   (sq, sqb) to about -0.2 V, where it floated below -0.1 V for 1.7 to
   1.8 us of the 10 us judged, and the upper device held |VDS| of 1.99 V at
   tt and 2.10 V at ff (stress bench on the third release, note 5.8). With
   the series order swapped and a buffer on each input, the inner node still
   fell to -0.22 V and the upper device held 2.11 V (exploration deck of the
   comparator alone, ff_1v89_70c). Fix: each StrongARM output drives one
   minimum inverter, whose output turns on a minimum set device that pulls
   one side of a pair of cross-coupled inverters low. The keepers' PMOS are
   0.5 um long, so a set device overpowers them at every corner, and no node
   is stacked. The set devices are of minimum width, because at 0.84 um
   their gate-drain coupling kicked the low output to give 2.08 V peaks.
   cmp_noise names the latch's devices one by one, so its first runs at ss
   and ff after the change stopped on a missing vector, and its list now
   follows the cell.

3.11 Overshoot of the latch's own nodes
   With the stage of note 3.10 the stress bench still read peaks of 0.117 to
   0.134 V of forward bias on the StrongARM's cross-coupled PMOS at every
   corner, and |VGS| and |VDS| peaks of 2.03 V in the set-reset stage at
   ff_1v89_70c. When the latch clock falls the losing side's output rises
   from 0 V within about 0.1 ns and couples through the cross-coupled pair
   into the other output, held high by its 0.5 um precharge device alone,
   which rose to 2.024 V at ff. A slower clock edge would not help, because
   both precharge devices turn on together. At the set edge a set device
   pulls one output of the stage low in about 40 ps, and that edge kicked
   the other, nearly floating output to -0.15 V through the keepers'
   gate-drain overlap. Fix: MOS gate capacitors, an NMOS of 1.5/1 um (about
   12 fF, fully inverted while its node is high) on each StrongARM output
   and a PMOS of 2/0.5 um (about 8 fF, full while its node is low) on each
   output of the stage. The overshoot falls to 50 to 56 mV above vdd and
   the kick to -57 mV at the three corners (read from the stress bench's
   saved waveforms at tt, ss and ff), every analog stress row is met,
   and the decision at ss takes 0.72 ns instead of 0.39 ns (cmp_speed at
   ss_1v71_0c, 100 ns allowed).

4. Logic
--------

4.1 Constant output through a buffer
   The first synthesis put a buffer between the tie cell and dnt, because
   hilomap left an assign that insbuf then buffered. Fix: no insbuf, and
   opt_clean -purge after hilomap, so the tie cell drives dnt directly.

4.2 Testbench arithmetic width
   The logic bench's ideal DAC disagreed by one code at trim codes 000 and
   111, because a sum of two one-bit values was evaluated one bit wide. Fix:
   each bit is added separately. At trim code 100 the two errors cancelled,
   which is why the ramp had passed.

4.3 Testbench lost its reset handler
   After a mid-run reset the logic bench checked the ramp one conversion out
   of step (1107 failures in make logic-sim), because the block that clears
   its queues of pending inputs had been dropped in an edit. Fix: the queues
   and counters are cleared on the falling edge of rst_n.

4.4 Monotonic check across two passes
   Adding the pass over all 64 trim codes to the logic bench gave 5
   failures in make logic-sim (a code falling from 1023 to 128 at trim code
   0/0), because the ramp's order check compared codes by trim code alone and
   the new pass starts again from low inputs at codes already used. Fix: the
   order check is kept for each pass, and only the first pass's codes count
   toward the ramp.

4.5 Missed reset at time zero
   The first reset test read unknown_outputs = 40 on correct RTL, because
   Icarus can start the always blocks after a time-zero assignment of rst_n to
   0 and miss its falling edge. Fix: rst_n starts unknown and falls at 10 ns.

4.6 A clock from x to 1 hides a missing reset
   With the reset of valid removed from a copy of the RTL, the reset test read
   1 when clk first went from x to 0, and 0 when it went from x to 1, because
   x to 1 is a rising edge that loads the flop from known inputs. Fix: clk
   goes to 0 first, and the first check comes before any rising edge.

4.7 A conversion that depends on the tolerance
   A 16 us cut of dc8 at tt_1v80_27c (three conversions) with reltol =
   1e-3 read 511, 61 and 511 for 960, 64 and 533, and 511, 61 and 536 with
   KLU and bypass, where reltol = 1e-4 reads every code exactly (exploration
   copies of dc8). In each failing run the cycle counter steps from 1 to 3
   at the second rising edge after reset, so the MSB trial is skipped. The
   flip-flop of cycle[0] (a dfrtp_1 whose D is its own inverted Q) keeps
   Q = 1 although D has been 0 for 416 ns, because its master node falls
   from 1.80 to 0.27 V within one 0.33 ns time step across the clock edge
   while the master's input stays at 1.80 V. The logic alone, driven by a
   1 ns clock edge through 50 Ohm and a fixed dec, fails in the same way at
   reltol = 1e-3 (7 to 3 and 11 to 1), and with Gear integration too, and
   converts correctly with a 0.2 ns step limit or at reltol = 1e-4. At
   reltol = 1e-4, dec moves by at most 67 mV within 3 ns of any of the 39
   registering edges, cmp_clk by at most 1.1 mV while samp is high, and the
   latch clock pulses 30 times for 30 trials. The failure is the
   integration error of the kit's flip-flop at the loose tolerance, not a
   race in the logic or in how it is driven, so the RTL is unchanged and
   reltol stays at 1e-4.

4.8 Reset sequence counted from the wrong edge
   The first check of the reset sequence in the logic bench gave 2 failures
   in make logic-sim on the new RTL ("no valid at edge 12 from release",
   once after each release), because it numbered the first rising edge after
   release as edge 1 and so looked for valid one clock early. Fix: that edge
   is edge 0, which starts cycle 0, so edge 12 ends cycle 11 and carries the
   first valid.

5. Benches
----------

5.1 Run time of the top-level transient
   With its time step capped at 1 ns, dc8 took 41 minutes at tt_1v80_27c on
   one thread, which would leave the slow corner close to its limit. The
   logic's edges and the DAC's settling are already resolved by the
   simulator's truncation-error control, so the cap was raised to 10 ns. dc8
   at tt then took 20 minutes and converted every input exactly.

5.2 Expressions in control blocks
   The first dc8 and power decks stopped with an invalid stop time, because
   ngspice does not expand brace expressions inside a control block. The
   transient is now a .tran card, and the control block only runs it.

5.3 A start-up case that never settles
   The first startup post gave no figure when a case never settled, so the
   planted fault that removes the start-up device left the row unmeasured
   rather than failed, and a run that cannot be measured does not show a
   caught fault. Fix: a case that is still outside the band at the end of its
   window reads its whole window after the origin, a lower bound, and the
   post refuses a window shorter than 20 us, twice the limit. With the fault,
   startup reads 30 us at every corner.

5.4 Measurements that accepted NaN
   A test written for the decision time showed that a waveform holding a NaN
   passed through the crossing search. Fix: every time series is checked for
   finite values where it enters the measurement functions.

5.5 Slow DC sweeps of the comparator
   Every step of the offset sweep takes ngspice's gmin stepping in the kit's
   compatibility mode, even without mismatch, and a sweep in 0.1 mV steps took
   about 30 s a sample. The crossing is interpolated within a step, and 1 mV
   steps move it by less than 0.01 uV, so the bench sweeps +-80 mV in 1 mV
   steps.

5.6 Run time with the extracted array
   With Magic's flat extraction of the drawn array on both sides (625 MIM
   instances a side and 210 coupling capacitors), dc8 took 24.5 minutes at
   tt_1v80_27c and 24.7 minutes at ss_1v71_0c (`signoff sim`, first-cut
   switch and gain units, elapsed time on one core while two other runs
   shared the machine), against 18.4 and 19.3 minutes with the schematic
   array. dac_gain took 3.0 minutes with the flat extraction and 2.8 minutes
   with one instance a capacitor group, so the units themselves cost little,
   and most of the rise comes with the coupling capacitors, which stay. The
   converter benches load the group-merged extraction
   (layout/reduce_extraction.py, which checks every net pair's area and
   perimeter against Magic's), while the array's own sign-off runs on the
   flat one. In a CI run of `make check` with every core busy, dc8 on it took
   23.3, 24.4 and 23.5 minutes at tt, ss and ff, and the whole check 25.1
   minutes. The runs were measured under different loads, so the gain of
   the reduction over the flat extraction is not known to better than a few
   minutes.

5.7 Solver options of the top-level transients
   dc8 spent most of its time evaluating devices and in the default sparse
   solver. `option klu` and `option bypass=1` in the control blocks of
   dc8, power and stress, before `run`, and never in the [spice] options
   because KLU breaks .noise, were checked on the whole dc8 at ss_1v71_0c
   and ff_1v89_70c, with and without the two options, by exploration copies
   of dc8 that also write the top plates and the latch clock. The residue
   top_p - top_n was read at each of the 90 rising edges of the latch
   clock. On the third release's drivers and latch, the codes were the same
   and exact, the residues moved by at most 0.0013 LSB at ss and 0.0019 LSB
   at ff and the latch-clock edges by at most 9 ps, and the runs took 1522
   and 1475 s without the options and 809 and 811 s with them. On the new
   drivers of note 2.8 with the set-reset stage of note 3.10, the codes
   were again the same and exact, the residues moved by at most 0.00064 LSB
   at ss and 0.00127 LSB at ff and the edges by at most 7 ps, and the runs
   took 15.1 and 14.4 minutes without the options and 7.9 minutes with them,
   at 1.24 GB each, beside four to six other runs. reltol stays at 1e-4
   (note 4.7).

5.8 The third release on the stress bench
   The stress bench was first run on the signed-off third release at the
   three corners (`signoff sim signoff/weilo.toml stress`, schematic blocks
   with the extracted array). 98, 53 and 146 devices at tt, ss and ff were
   over a level held for 1 ns, and 13 of the 16 stress rows failed at one
   corner or more. The worst cases are given below, each held for 1 ns
   unless marked as a peak.

   .. list-table::
      :header-rows: 1
      :widths: 40 20 20 20

      * - Case
        - tt_1v80_27c
        - ss_1v71_0c
        - ff_1v89_70c
      * - |VGS| of the N side's boosted PMOS (xswn.xmp2) at the MSB trial
        - 2.342 V
        - 2.318 V
        - 2.313 V
      * - |VGD| of a b6 driver's PMOS unit (xd6a.xmpo)
        - 2.101 V
        - 2.033 V
        - 2.154 V
      * - |VGS| of a gain switch's PMOS (xgsw.xmpg7), peak
        - 2.086 V
        - 2.015 V
        - 2.151 V
      * - |VDS| of the set-reset stage's upper NMOS (xlatch.xm13)
        - 1.988 V
        - under 1.95 V
        - 2.096 V
      * - forward bias of the gain-unit drivers' PMOS (xg8.xmpo, xg7.xmpo)
        - 0.516 V
        - 0.513 V
        - 0.518 V
      * - forward bias of the switch boost's well device (xmpu)
        - 0.186 V
        - 0.145 V
        - 0.180 V
      * - lowest bottom plate (N side b8)
        - -0.55 V
        - -0.64 V
        - -0.41 V
      * - lowest top plate (top_n)
        - -0.14 V
        - -0.22 V
        - -0.02 V

   The set-reset stage's inner nodes sq and sqb fell to -0.19, -0.18 and
   -0.21 V and stayed below -0.1 V for 1.66, 1.66 and 1.83 us of the 10 us
   judged. vref drooped to 1.086, 1.123 and 1.036 V at the MSB trial. The
   same deck without KLU and bypass gave every margin within 2.1 mV and the
   same counts, in 8.1 to 8.8 minutes against 3.9 to 4.1.

5.9 Peak limits from the kit's inverters
   The stress bench holds the peaks to what the kit's own cells reach on
   their edges at their highest characterised supply. Five sky130_fd_sc_hd
   inv_2 at fanout four (2 fF on each net), driven through an inv_1 by a
   100 ps edge, were run at ff with vdd = 1.95 V at -40, 70 and 100 C
   (`signoff sim signoff/weilo.toml inv_chain --corner ff_1v89_70c --at
   vdd=1.95 --at temp=T`, the same post in its chain mode). They reached
   |VGS| and |VGD| of 2.0227, 2.0140 and 2.0129 V and |VDS| of 2.0067,
   1.9992 and 1.9970 V, with 0.033 to 0.057 V of forward body bias. The
   lowest, at 100 C, sets the peak limits of 2.012 V for |VGS| and |VGD|
   and 1.997 V for |VDS|, and the forward-bias peaks keep the held limits
   of 0.3 and 0.1 V. A chain of inv_1 without a fanout load overshoots
   further (2.06 to 2.12 V at ff with 1.95 V, exploration deck), so the
   fanout-four chain is the stricter reference.

5.10 A judged input on a code transition
   The stress bench first failed unless its judged conversions read exactly
   1023 and 0, and at ss_1v71_0c the +511 LSB conversion read 1022
   (`signoff sim signoff/weilo.toml stress --corner ss_1v71_0c`). +511 LSB
   is the transition from 1022 to 1023 itself, so either code is right. Fix:
   the judged codes are held to the DC error limit of 2 LSB, and the CI run
   reads 1023, 1022 and 1023 at tt, ss and ff, and 0 at every corner.

5.11 An operating point with uncharged boot capacitors
   The model's runs at ss_1v71_0c read a comparator noise of 2.9 and 3.3 mV
   rms in three of ten seeds and an SNDR of 48.6 to 51.0 dB there (CI run of
   `make check`), against 0.31 mV and 60 dB in the others. cmp_noise holds
   samp high in its operating point, where nothing sets the charge of the
   switches' boot capacitors, and with mismatch some switches settled half
   open, so the input's gain to the preamplifier's output fell. Fix: the
   deck sets each boot capacitor to 0.95 vdd through 1 Gohm from base to
   boost, which is open at the frequencies of the analyses. The model at
   ss_1v71_0c then reads 60.0 to 60.2 dB over its ten seeds, and cmp_noise
   without mismatch is unchanged (0.330 mV at tt_1v80_27c).

5.12 The whole check on 2 cores of a slower machine
   `.ci/run` on commit c6122b2 in a fresh clone with an empty HOME took
   113.7 minutes under `taskset -c 0,1` on a machine of 8 Xeon cores at
   2.0 GHz, otherwise idle, and 37.7 minutes on its 8 cores, against 48.7
   and 15.7 minutes on the machine of README section 4. Both ended in
   SIGNOFF PASS with the same figures. That is 6 minutes inside CI's 120,
   not the aim of well under 60. Cause: that machine is about twice as slow
   per run (dc8 17 to 19 minutes a corner on 2 cores, against 8 to 9), and
   the agreement bench runs dc8's and dac_gain's decks again at each
   corner, because a bench cannot read another bench's runs; the agreement
   runs took about a third of the check's processor time. Fix: open.

6. Crossing runs
----------------

The shortest bench of each block was run once at the crossings of the
specification's ranges with `make crossings` (`signoff run
crossings/crossings.toml`, schematic blocks with the drawn array's
extraction, no mismatch), last with the fifth release's bootstrapped switch
and gain units. Every row held at every crossing, and the run ended in
SIGNOFF PASS. The figures are given below, with the specification's or the
architecture's limit for each.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure (limit)
     - ss, 1.71 V, 0 C
     - ff, 1.71 V, 70 C
     - tt, 1.80 V, 0 C
     - tt, 1.80 V, 70 C
     - ss, 1.71 V, 0 C, passives low
     - ff, 1.89 V, 70 C, passives high
   * - startup.settle_us (10)
     - 0.531
     - 0.348
     - 0.390
     - 0.349
     - 0.469
     - 0.351
   * - cmp_noise.noise_mv (0.5, estimate)
     - 0.302
     - 0.372
     - 0.318
     - 0.349
     - 0.339
     - 0.329
   * - cmp_speed.decision_ns (100)
     - 0.723
     - 0.516
     - 0.504
     - 0.546
     - 0.775
     - 0.398
   * - cmp_speed.tail_margin_mv (at least 0)
     - 61.6
     - 51.8
     - 63.0
     - 41.9
     - 26.8
     - 59.4
   * - cmp_offset.offset_abs_mv (0.47)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - switch.ron_max_ohm (1600)
     - 81.5
     - 86.3
     - 69.7
     - 83.4
     - 82.4
     - 78.4
   * - switch.droop_lsb (0.1)
     - 6.0e-5
     - 1.1e-4
     - 6.9e-5
     - 9.7e-5
     - 8.1e-5
     - 8.4e-5
   * - switch.droop_high_lsb (0.1)
     - 9.7e-5
     - 1.7e-4
     - 1.1e-4
     - 1.4e-4
     - 1.3e-4
     - 1.2e-4
   * - dac_gain.gain_err_100_pct (-0.1 to 0.1)
     - +0.010
     - -0.004
     - +0.008
     - +0.001
     - +0.002
     - +0.011
   * - dac_gain.step_err_50ns_lsb (0.1)
     - 0.0017
     - 0.0030
     - 0.0021
     - 0.0009
     - 0.0013
     - 0.0013

The tail margin is least at the slow transistors with low resistors, where
the constant-gm current is highest (27 mV). The residual gain error now
moves by 0.015 % over the six crossings, against 0.18 % with the T-switch,
whose charge injection rose as its gate drive fell (-0.105 % at ff with the
low supply in the fourth release, note 2.15).

The stress bench was also run at ff_1v89_70c with vdd at 1.71 V (`signoff
sim signoff/weilo.toml stress --corner ff_1v89_70c --at vdd=1.71`). Every
row of the analog cells and of the switches was met there, the least margin
being 45.3 mV (forward-bias peak of a cdac driver's PMOS). The gain switch's
PMOS, which the T-switch's input-side gates forward-biased by 0.131 V there
(note 1.7), is no longer the worst device. dc8 at that crossing (`signoff sim
signoff/weilo.toml dc8 --corner ff_1v89_70c --at vdd=1.71`) reads
every code exactly, where the fourth release read 961 for code 960.


7. Model and trim
-----------------

7.1 Front-end capacitance from an AC run
   The model's first fixed capacitance took the switch and comparator from an
   AC run at the common mode, 43.3 fF a side at tt_1v80_27c, and gave a
   residual gain error of +0.25 % at trim code 100 where dac_gain reads
   +0.000 % (first decks of the model bench, `signoff sim
   signoff/weilo.toml model --samples 0`, schematic blocks with the extracted
   array, no mismatch; the figures of this note come from such runs). Two causes were found. In the DC operating point the switch's
   hold boost is uncharged, so the top-side PMOS gate sat at 1.30 V and its
   channel loaded the top plate, and 18 uA flowed through it into a ramped
   top plate. The preamplifier's Miller capacitance also saturates within a
   few tens of millivolts of differential input, so its small-signal value
   overstates the charge that a sampled input leaves on it. Fix: the switches
   sample once before the hold, both top plates are ramped slowly in
   antiphase and the charge is integrated (24.5 fF at the common mode at tt,
   17.7 fF at 0.60 V), and a third run samples seven inputs onto the array's
   capacitance and measures the charge that the opening switch leaves behind
   (about 79 fF a volt at tt). The model's residual gain error is then
   +0.017 / +0.090 / -0.067 % at tt / ss / ff against dac_gain's +0.000 /
   +0.077 / -0.078 % (agreement bench, no mismatch), and the model gives the
   transistors' codes at all eight DC inputs at every corner.

7.2 The ramp lost its end codes
   The first mismatch run of the model at tt_1v80_27c failed in 7 of 10
   samples, because the ramp reached only one code beyond each end of the
   range and a comparator offset of up to 15 mV moved an end code out of it,
   which the trim procedure refuses. Fix: the ramp runs 32 codes (75 mV)
   beyond each end.

7.3 A window sum for the trim transitions
   The first trim procedure summed the code widths of five codes around each
   transition. Comparator noise then made it pick codes 5 and 5 on an ideal
   converter, and normalising to the mean code width biased it by about
   0.02 LSB on large errors. Fix: each transition error is the step between
   straight lines fitted to the 16 transition levels on either side of it,
   leaving out the two nearest levels.

7.4 Disabled trims and the gain units
   A check of the model found that with gain units of exactly half the fixed
   capacitance the transfer is not ideal: the disabled trims at the mid code
   (t8_1, t8_0, t7_1 and t7_0, 0.375 Cu a side) store input charge and never
   switch. The eight DC codes stay exact, but about one input in six moves by
   a code. The drawn gain units were sized on dac_gain, which includes them,
   so the design is not affected. The model's ideal side now sizes each gain
   unit at half of the fixed capacitance plus the disabled trims.


7.5 Third harmonic from the switch at ff
   The model's SFDR after trim read 71.5 to 78.3 dB at ff_1v89_70c over its
   10 seeds, one below the 72 dB stretch row, against 79.0 to 87.3 dB at tt
   (`signoff sim signoff/weilo.toml model`). The largest spur is the third
   harmonic in every seed. The cubic part of the charge that the opening
   switch leaves on a top plate is 62 to 65 fF per square volt at ff and 18
   to 19 at tt, while the front end's large-signal charge adds about -2, and
   with the cubic term removed from the fifth and fourth seeds at ff their
   SFDR rises from 72.5 and 71.5 dB to 82.4 and 82.8 dB (characterise run
   again on those seeds' block results from their run folders, by a script
   outside the project). Not fixed: the
   stretch row is printed and gates nothing, and a bootstrapped input switch,
   which would hold the channel charge constant over the input, is the
   specification's later work.

7.6 Agreement away from the mid trim code
   The agreement bench was run once at tt_1v80_27c with both trim codes at
   001 and once with both at 110 (`signoff sim signoff/weilo.toml agreement
   --corner tt_1v80_27c --at trim_msb=1 --at trim_msb1=1`, and 6 and 6),
   outside CI. The transistors gave codes 64, 200, 341, 490, 533, 682, 823
   and 960 at both, and the model the same codes (max_code_diff_lsb = 0).
   At these inputs, which lie at code centres, trim steps of -0.1875 and
   +0.125 Cu move no code, so the runs show that the model and the
   transistors still agree there, not the size of a trim step. The step is
   checked by the logic bench's ideal DAC and by the trim tests on the
   model.

7.7 Tangent against chord of the sampled charge
   With the cubic fit of the extra sampled charge over seven inputs, the
   model's residual gain error first took the fit's slope at the common mode
   (78.7 fF a volt at tt) and read +0.034 % at trim code 100 against
   dac_gain's +0.000 % (model bench, tt_1v80_27c, no mismatch). dac_gain
   measures a chord, between inputs 448 LSB either side of zero, and the
   charge curves upward away from the common mode. Fix: the residual is
   computed with the chord over the same inputs, which reads +0.017 %. The
   conversions themselves always used the whole cubic.

