.. ==============================================================================
.. datasheet.rst    Weilo 10-bit SAR ADC macro datasheet
.. ==============================================================================

Weilo 10-bit 200 kS/s SAR ADC
=============================

1. Description
--------------

Weilo is a 10-bit, 200 kS/s fully differential successive-approximation ADC,
delivered as an analog hard macro on SKY130 (sky130A) for wearable ECG and EEG
acquisition. The input is sampled on the top plates of two binary
cap_mim_m3_1 arrays, one a side, through bootstrapped NMOS switches whose
gate rides about vdd above the input while they are closed. A resistively
loaded NMOS
preamplifier, biased by a self-biased cascoded mirror, drives a StrongARM
latch. SAR logic synthesised to sky130_fd_sc_hd sets the bottom plates with
complementary set-and-test switching, one driver a bit from vref, so the
common mode of the top plates stays constant during the search. Two gain units a side cancel the gain error
of the fixed top-plate capacitance. The two most significant capacitors of
each side carry 3-bit trim banks set by static pins.

::

   vinp ──┬──► sample_switch ──► top_p ──┬──► preamp ──┐
          └──► gain units ──┐            │             ├──► strongarm_latch ──► dec ──┐
                            cdac (P) ────┘             │                              │
   vinn ──┬──► sample_switch ──► top_n ──┬──► preamp ──┘                              ▼
          └──► gain units ──┐            │       ▲                                sar_logic ──► data[9:0], valid
                            cdac (N) ────┘   bias_mirror                              │
   vref ──► cdac drivers, P and N ◄── dp, dn, dpt, dnt, trims ◄───────────────────────┤
   clk  ──► sar_logic                 samp, cmp_clk ◄─────────────────────────────────┘

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Contents
   * - sample_switch
     - bootstrapped nfet_01v8 switch with a 20 x 20 um MIM boot capacitor,
       a static PMOS charger and a 5 V native cascode in its gate
       pull-down (section 4.4)
   * - cdac_array
     - one side's capacitors (binary units, termination, two trim banks, two
       gain units, dummies), drawn and extracted (section 9)
   * - gain_switch
     - input switches of the two gain units and their sample-phase buffers
   * - cdac_driver
     - bottom-plate inverter chain powered from vref, one a bit with its
       output fingers set by the bit's capacitance and its gate edges
       limited to about 0.1 V/ns, 16 a side (binary, termination, trims)
   * - gain_driver
     - driver of one gain unit, off while samp is high and released 7 to
       10 ns after it falls, its output PMOS in a well on vdd, 2 a side
   * - preamp
     - nfet_01v8 pair in an isolated p-well, res_high_po loads, 30 fF on each
       output, cascoded tail
   * - strongarm_latch
     - StrongARM core, and a set-reset stage of cross-coupled inverters set
       through buffers, with MOS gate capacitors on its kicked nodes
   * - bias_mirror
     - constant-gm beta multiplier with start-up, wide-swing cascoded mirror
   * - sar_logic
     - cycle counter, successive-approximation register, trim gating, output
       register (sky130_fd_sc_hd)

Only the capacitor array is drawn. The switches, comparator, drivers and
logic are schematics, and every figure of this datasheet names what was
simulated: the model, the schematic (with the drawn array's extraction on
both sides, unless stated), or the extraction alone.

2. Ports
--------

The macro has the ports listed below. The SPICE subcircuit weilo_adc spells
each bus bit with an underscore (data_9, trim_msb_2) and takes its ports in
the order vinp, vinn, vref, clk, rst_n, trim_msb[2:0], trim_msb1[2:0],
data[9:0], valid, vdd, vss, most significant bit first.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Port
     - Direction
     - Description
   * - vinp, vinn
     - analog in
     - differential input, 2.4 Vppd full scale, common mode 1.10 V
   * - vref
     - analog in
     - 1.2 V reference, supplies the DAC drivers
   * - clk
     - in
     - 2.4 MHz conversion clock, 50 % duty
   * - rst_n
     - in
     - asynchronous reset, active low
   * - trim_msb[2:0]
     - in
     - static trim of the 256 Cu capacitor of both sides, mid code 3'b100
   * - trim_msb1[2:0]
     - in
     - static trim of the 128 Cu capacitor of both sides, mid code 3'b100
   * - data[9:0]
     - out
     - offset-binary result, loaded at the end of each conversion
   * - valid
     - out
     - high for one clock cycle each time data[9:0] is loaded
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V, shared by analog and logic

The ideal transfer is code = floor(vd / LSB) + 512, clipped to 0 and 1023,
where vd = vinp - vinn and LSB = 2 vref / 1024 = 2.34 mV. The benches drive
vinp and vinn through 1 kOhm each, vref through 50 Ohm, and clk through
50 Ohm with 1 ns edges.

3. Timing
---------

A conversion takes 12 cycles of clk (5.0 us at 2.4 MHz). The cycle counter of
sar_logic runs from 0 to 11, and each rising edge of clk ends one cycle. The
sample switches are closed while samp is high, in cycles 0 and 1, and open at
the rising edge that ends cycle 1. That edge is the sampling instant. The
latch clock is cmp_clk = NOT (clk OR held), where held is a second flop that
follows samp and is set in reset, so the comparator fires at the falling
edge of each of cycles 2 to 11. Its decision is held by the latch's
set-reset stage and registered at the next rising edge. The sequence of one
conversion is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 18 58

   * - Cycle
     - samp
     - cmp_clk
     - At the rising edge that ends the cycle
   * - 0
     - high
     - low
     - no decision is registered (valid is high through the cycle)
   * - 1
     - high
     - low
     - samp falls, the switches open and the input is held
   * - 2
     - low
     - high in the second half
     - decision 1 gives bit 8 of both sides and sets bit 7 for the next trial
   * - 3 to 9
     - low
     - high in the second half
     - decisions 2 to 8 give bits 7 to 1 and set the next bit
   * - 10
     - low
     - high in the second half
     - decision 9 gives bit 0 and raises the P-side termination for the half
       step of the last trial
   * - 11
     - low
     - high in the second half
     - decision 10 is registered, data[9:0] is loaded, valid is asserted,
       samp rises and the bottom plates return to the sampling code

The data register and valid are flip-flops clocked by clk. data[9:0] is
loaded at the rising edge that ends cycle 11 and holds for 12 cycles, and
valid is high for the following cycle alone. data[9] is the first decision.
The latency from the sampling instant to valid is 10 clock cycles
(4.17 us at 2.4 MHz), and the throughput is one result every 12 cycles
(200 kS/s).

The delays below were read from the power bench's run in the check
(schematic with the drawn array's extraction, tt_1v80_27c) at half of vdd, from the 50 % point of the clock
source ahead of its 50 Ohm resistor, over the four conversions of the run.
The outputs drive 10 fF each.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Event
     - Delay
     - Unit
   * - samp falls after the rising edge that ends cycle 1 (sampling instant)
     - 0.38
     - ns
   * - samp rises after the rising edge that ends cycle 11
     - 0.59
     - ns
   * - cmp_clk rises after a falling edge of clk
     - 0.31 to 0.32
     - ns
   * - valid rises after the rising edge that ends cycle 11
     - 0.34
     - ns
   * - valid falls after the next rising edge
     - 0.32
     - ns
   * - samp falling to valid rising (latency)
     - 4.1666
     - us

While rst_n is low samp and cmp_clk are held low, so the switches stay open
while their boot capacitors charge and the latch rests in its reset phase.
The first rising edge of clk after rst_n is released starts cycle 0 of a
whole conversion: samp rises at that edge and falls at the second, and the
result is valid at the twelfth edge after the first. No valid pulse comes
before it. rst_n must stay low for at least 100 ns after vdd is within its
range, because the boot capacitors fill from empty to 99 % in 52 to 60 ns
(plain ngspice of the switch at ss, tt and ff). That first conversion is
exact at every corner (dc8 in the check,
whose first conversion converts the centre of code 960 after 1 us of reset),
and the dc8 bench leaves it out of its eight measured inputs.

The logic's timing was closed by the kit's stock OpenROAD flow on sar_logic
alone (bench logic_flow, ``make logic-flow``), with the slow (ss, 100 C,
1.60 V) and fast (ff, -40 C, 1.95 V) Liberty of sky130_fd_sc_hd, the 2.4 MHz
clock with a 5 % derate, and dec arriving at most 100 ns after the falling
edge of clk. Its results are given below. The flow synthesises the RTL again
and adds buffers, so its netlist is not the one that the converter's benches
simulate.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure (limit)
     - Value
     - Unit
   * - Worst setup slack, slow corner (at least 0)
     - 107.15
     - ns
   * - Worst hold slack, fast corner (at least 0)
     - 0.090
     - ns
   * - Violations left by detailed routing (0)
     - 0
     -

The figure below shows one conversion of the power bench (schematic, drawn
array's extraction, tt_1v80_27c, input at the centre of code 341, mid trim
codes), drawn by ``make plots`` from the power bench's run in the check
(POWER_RUN).

.. image:: conversion.png

4. Electrical characteristics
-----------------------------

4.1 Operating conditions
~~~~~~~~~~~~~~~~~~~~~~~~

The macro is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.71
     - 1.80
     - 1.89
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Reference vref
     -
     - 1.2
     -
     - V
   * - Clock clk (50 % duty)
     -
     - 2.4
     -
     - MHz
   * - Input common mode
     -
     - 1.10
     -
     - V
   * - Differential input, full scale
     - -1.2
     -
     - +1.2
     - V
   * - Source resistance of each input
     - 1
     -
     -
     - kOhm
   * - rst_n low after vdd is within its range
     - 100
     -
     -
     - ns

Every figure below is taken at the three corners of the table that follows.
Min and max are the extremes over the three corners and typ is the value at
tt_1v80_27c, unless a row names one corner.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 22 22

   * - Corner
     - Process
     - vdd (V)
     - Temp (C)
     - Resistors
     - Capacitors
   * - tt_1v80_27c
     - tt
     - 1.80
     - 27
     - typical
     - typical
   * - ss_1v71_0c
     - ss
     - 1.71
     - 0
     - high
     - high
   * - ff_1v89_70c
     - ff
     - 1.89
     - 70
     - low
     - low

4.2 Converter and blocks
~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the figures of the converter and its blocks. In the
column "Run", ``check`` is ``signoff run signoff/weilo.toml`` on the committed
sources, and ``sim BENCH`` is ``signoff sim signoff/weilo.toml BENCH --corner
CORNER`` at each corner named. The benches dc8, power, cmp_noise, cmp_speed
and dac_gain simulate the schematic of the switches, comparator, drivers and
logic with the drawn array's extraction on both sides. The startup bench
simulates the comparator's schematic alone, and the switch bench the switch's
schematic with kit MIM capacitors of 512 Cu as held plates. None of them has
mismatch.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 9 34

   * - Parameter (limit)
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - DC error of eight inputs, codes 64 to 960, mid trim codes (at most 2)
     - 0
     - 0
     - 0
     - LSB
     - check, bench dc8 (every code exact)
   * - DC error at ff_1v89_70c with vdd at 1.71 V (at most 2)
     -
     - 0
     -
     - LSB
     - sim dc8 --corner ff_1v89_70c --at vdd=1.71
   * - Comparator noise, estimate (at most 0.5)
     - 0.302
     - 0.330
     - 0.371
     - mV rms
     - check, bench cmp_noise
   * - Preamplifier part of the noise, estimate
     - 0.295
     - 0.322
     - 0.361
     - mV rms
     - check, bench cmp_noise
   * - Latch part, referred to the input, estimate
     - 0.064
     - 0.075
     - 0.086
     - mV rms
     - check, bench cmp_noise
   * - Preamplifier gain
     - 7.97
     - 8.10
     - 8.22
     -
     - check, bench cmp_noise
   * - Decision time, 1.2 mV overdrive (at most 100 at ss)
     - 0.41
     - 0.51
     - 0.72
     - ns
     - check at ss, bench cmp_speed; sim cmp_speed at tt and ff
   * - Tail saturation margin (at least 0 at ss)
     - 47.6
     - 66.4
     - 66.4
     - mV
     - check at ss, bench cmp_speed; sim cmp_speed at tt and ff
   * - Bias start-up time, worst of three cases (at most 10)
     - 0.28
     - 0.37
     - 0.53
     - us
     - check, bench startup
   * - Preamplifier tail current, operating point
     - 11.45
     - 13.42
     - 16.76
     - uA
     - check, bench startup
   * - Sample switch on-resistance, 0.5 to 1.7 V (at most 1600 at ss)
     - 75.0
     - 75.0
     - 81.5
     - Ohm
     - check at ss, bench switch; sim switch at tt and ff
   * - Hold droop, plate at 1.10 V, input 1.70 V, 4 us, ff_1v89_70c at
       1.71 V (at most 0.1)
     -
     -
     - 0.000114
     - LSB
     - check, bench switch
   * - Hold droop, plate at 1.70 V, one conversion, ff_1v89_70c at 1.71 V
       (at most 0.1)
     -
     -
     - 0.000165
     - LSB
     - check, bench switch
   * - Residual gain error at trim code 100 (-0.1 to 0.1)
     - +0.001
     - +0.005
     - +0.010
     - %
     - check, bench dac_gain
   * - Residual gain error at trim codes 000 and 111
     - -0.117
     - -0.115, +0.108
     - +0.117
     - %
     - check, bench dac_gain
   * - DAC step error 50 ns after an 896 LSB step
     - 0.0009
     - 0.0013
     - 0.0017
     - LSB
     - check, bench dac_gain
   * - Total power at 200 kS/s (at most 150, stretch 80)
     -
     - 48.8
     -
     - uW
     - check at tt, bench power (section 5)

Every figure of the blocks held at the six crossings of the specification's
ranges, with a residual gain error of -0.004 to +0.011 % and a step error of
at most 0.0030 LSB (``make crossings``, recorded in the design notes,
section 6).

4.3 Device voltages
~~~~~~~~~~~~~~~~~~~

Every MOSFET of the analog cells is held to the operating voltages of the
SkyWater PDK documentation's device details: |VGS|, |VGD| and |VDS| at most
1.95 V, and forward body bias at most 0.3 V for an NMOS (body against the
lower of source and drain) and 0.1 V for a PMOS (the upper of source and
drain against the body). The stress bench converts three times from reset,
the last two at +511 and -512 LSB, so both top plates start near a rail at
the MSB trial, and judges those two conversions (10 us). It takes each
quantity as the level held for 1 ns against those limits, and as the peak
at any instant against what five sky130_fd_sc_hd inv_2 at fanout four reach
on their own edges at ff with a 1.95 V supply (2.012 V for |VGS| and |VGD|,
1.997 V for |VDS|; the forward-bias peaks keep the held limits). The
standard cells of sar_logic are left out, because the kit characterises them
only up to that supply and they overshoot as far as those limits allow. The
worst margins are given below (check, bench stress, schematic with the drawn
array's extraction), for the sample switches with their phase logic and for
every other analog device (527 MOSFETs in all).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Worst margin, held for 1 ns / peak (mV, at least 0)
     - tt_1v80_27c
     - ss_1v71_0c
     - ff_1v89_70c
   * - analog cells, |VGS|
     - 134.3 / 101.1
     - 224.1 / 159.7
     - 45.2 / 31.7
   * - analog cells, |VGD|
     - 142.7 / 104.0
     - 229.5 / 162.9
     - 53.9 / 34.2
   * - analog cells, |VDS|
     - 142.3 / 137.9
     - 228.9 / 223.9
     - 53.9 / 48.6
   * - analog cells, forward body bias
     - 64.5 / 41.9
     - 71.9 / 35.3
     - 60.8 / 41.6
   * - sample switches, |VGS|
     - 144.6 / 125.0
     - 230.2 / 202.0
     - 58.3 / 42.7
   * - sample switches, |VGD|
     - 144.5 / 129.7
     - 219.8 / 210.2
     - 58.1 / 56.4
   * - sample switches, |VDS|
     - 144.6 / 122.0
     - 230.2 / 196.6
     - 58.3 / 41.9
   * - sample switches, forward body bias
     - 92.9 / 25.0
     - 90.2 / 9.6
     - 92.4 / 53.0

Every device meets its limits at the three corners. The 5 V native cascode
in each switch's gate pull-down (nfet_05v0_nvt) is held to its own range in
the same document, 5.5 V on every terminal pair and 0.3 V of forward body
bias, because it takes about 3 V across it for a fraction of a nanosecond
as the switch opens, which no 1.8 V device could hold. The reference
droops to 1.086, 1.107 and 1.063 V at the MSB trial through its 50 Ohm source (tt, ss and
ff, stress bench in the check), and the DAC still settles to within
0.0017 LSB 50 ns after an 896 LSB step (dac_gain in the check, worst
corner), so no decoupling capacitor is placed on vref.

4.4 Sample switch
~~~~~~~~~~~~~~~~~

Each input is sampled through a 14 um nfet_01v8 of two fingers, with its
body on vss and its drain on the top plate, whose gate is bootstrapped by a
20 x 20 um MIM capacitor. In hold the gate is pulled to vss through a 5 V
native cascode (nfet_05v0_nvt, its gate on vdd) and a clocked NMOS,
the capacitor's bottom plate (base) is pulled to vss, and a PMOS charges its
top (boost) to vdd. That PMOS takes the switch's gate as its own gate, so it
needs no clock, and the capacitor is full after any reset of 100 ns or
more. When
samp rises the pull-downs let go, the node under the cascode is held at vdd,
and about 1.5 ns later a kick device puts the gate of the PMOS between boost
and the switch's gate (pgate) on base. The gate then follows boost, base is
put on the input through a second NMOS, and pgate follows base, so no device
holds more than the capacitor's voltage. When samp falls the gate is pulled
down at once, the PMOS from boost to pgate turns the gate's PMOS off, and
base is released to vss 2 to 3 ns later, slowly enough that the charger
holds boost near vdd. The figures of the switch are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 30

   * - Parameter
     - ss_1v71_0c
     - tt_1v80_27c
     - ff_1v89_70c
     - Unit
     - Run
   * - On-resistance, 0.5 to 1.7 V, worst (at most 1600 at ss)
     - 81.5
     - 75.0
     - 79.3
     - Ohm
     - check at ss, bench switch; sim switch at tt and ff
   * - Gate above the input while closed, inputs of 0.5 to 1.7 V
     - 1.65 to 1.67
     - 1.72 to 1.76
     - 1.70 to 1.83
     - V
     - plain ngspice deck of the switch with 512 Cu
   * - Gate within 0.3 V of the input after samp falls through half of vdd
     - 0.70 to 0.80
     - 0.59 to 0.70
     - 0.51 to 0.70
     - ns
     - plain ngspice deck of the switch with 512 Cu
   * - Base released after samp falls through half of vdd
     - 3.25
     - 2.48 to 2.50
     - 2.00 to 2.04
     - ns
     - plain ngspice deck of the switch with 512 Cu

The gain units start to drive 7 to 10 ns after samp falls, long after the
switch is open (the drivers' delay node crosses half of vdd then, stress
bench in the check at tt, ss and ff). The oxide at the plate end of the switch holds the input's step
across the switch while the plate follows it, so its limit holds for a
source resistance of 1 kOhm or more (section 4.1). Through 300 Ohm a 1.2 V
step gave 1.98 V for 1 ns with a 10 um switch (design review, V2). The hold
droop is 0.00011 LSB for a plate at 1.10 V and 0.00017 LSB for a plate at
1.70 V at ff_1v89_70c with vdd at 1.71 V (check, bench switch), because the
gate sits at vss in hold and every input and plate is at least 0.48 V above
it. The gate's swing couples into the input while the switch closes and
opens. The charge left on the top plate is 1.0 to 1.5 mV below the input
and moves with it by at most 0.06 mV over 0.5 to 1.7 V (plain ngspice at
ss_1v71_0c, tt_1v80_27c and ff_1v89_70c, five inputs), against about 3 mV a
volt for the T-switch of the fourth release, so the fixed top-plate
capacitance that the gain units cancel fell from about 220 to 130 to 142 fF
a side (dac_gain, cfixed_ff).

5. Power
--------

The power bench converts an input at the centre of code 341 at 200 kS/s with
mid trim codes and 10 fF on each output, and averages the power of each
source over three whole conversions after the first. The supply, reference and
clock figures in the table below are what it prints in the check (bench
power at tt_1v80_27c, schematic with the drawn array's extraction).

.. list-table::
   :header-rows: 1
   :widths: 44 14 42

   * - Consumer
     - Power (uW)
     - How it was obtained
   * - Supply vdd, all blocks
     - 38.17
     - power bench
   * - of which the preamplifier
     - 24.16
     - tail current of the startup bench's operating point at tt_1v80_27c in
       the check (13.42 uA, which the load resistors carry from vdd) times
       1.80 V
   * - of which the bias mirror, latch, switch and driver gates, and logic
     - 14.01
     - supply power less the preamplifier's, not split further
   * - Reference vref, DAC charge
     - 10.59
     - power bench
   * - Clock source
     - 0.026
     - power bench
   * - Total
     - 48.79
     - power bench (specification's limit 150, stretch 80)

The power bench runs at tt_1v80_27c alone, as the specification states power
at the typical corner.

6. Offset and noise
-------------------

Without mismatch the comparator's input-referred offset reads 0.000 mV at the
three corners (check, bench cmp_offset, the comparator's schematic). With
mismatch it is the DC offset of the preamplifier together with the latch's
input pair referred through the preamplifier gain, taken from a DC sweep with
the latch held in its integration phase. Its sigma over 30 fixed seeds is
given in the table below (check, bench cmp_offset, row
comparator_offset_spread, the comparator's schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, 30 seeds
     - tt_1v80_27c
     - ss_1v71_0c
     - ff_1v89_70c
   * - Offset sigma (mV)
     - 8.45
     - 8.45
     - 8.46

The same runs give a mean of 2.4 mV and a range of -15.3 to +21.1 mV. A sigma
of 8.45 mV is 3.6 LSB. The offset shifts every code alike, and no limit of the
specification bounds it. The preamplifier's pair alone gives a sigma of
8.7 mV.

The comparator noise of section 4.2 is an estimate, because ngspice has no
periodic noise analysis and its devices are silent in transient. It is the
preamplifier's .noise integrated over its load's noise bandwidth, plus the
latch's own noise referred back through the preamplifier gain. The latch
part leaves out the kT/C of the reset devices and the noise of regeneration.
The differential kT/C noise of the sampled input is about 18 uV rms,
calculated from a total top-plate capacitance of about 27.5 pF a side.

7. Linearity and dynamic performance
------------------------------------

The figures below come from the behavioural model, whose parameters are
taken from block simulations at the same corner and mismatch seed (model
bench, ``signoff sim signoff/weilo.toml model``: the array's capacitances of
both sides from its extraction, the switch and comparator on the top plates,
the charge that the opening switch leaves, and the comparator's offset and
noise). Each row with mismatch draws 10 fixed seeds at each corner, and each
figure is the worst of those seeds.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (limit)
     - tt_1v80_27c
     - ss_1v71_0c
     - ff_1v89_70c
     - Run
   * - Peak DNL before trim (LSB, printed)
     - 0.219
     - 0.250
     - 0.469
     - model, 10 seeds
   * - Peak DNL after trim (at most 0.5 LSB)
     - 0.218
     - 0.188
     - 0.218
     - model, 10 seeds
   * - SNDR after trim, 1 kHz at -1 dBFS (at least 56 dB)
     - 59.92
     - 60.07
     - 59.70
     - model, 10 seeds
   * - SFDR after trim, 1 kHz at -1 dBFS (stretch, at least 72 dB)
     - 83.4
     - 82.8
     - 81.3
     - model, 10 seeds
   * - SNDR without mismatch (own limit, at least 59 dB)
     - 59.93
     -
     -
     - model, no mismatch
   * - Largest code difference between the model and dc8 on transistors, no
       mismatch (at most 1 LSB)
     - 0
     - 0
     - 0
     - agreement

The DNL comes from the code density of a slow ramp of 64 points a code that
runs 32 codes beyond each end of the range, and the spectrum from a coherent
sine of 41 cycles in 8192 samples. With the comparator noise of 0.30 to
0.38 mV rms, the code density alone reads about 0.15 to 0.2 LSB of peak DNL
on an ideal converter, so the trimmed figure sits at that floor and can read
a little above the untrimmed one where trim changes nothing. SNDR is set by
quantisation and comparator noise. The bootstrapped switch leaves a charge
that moves with the input by at most 0.06 mV over its range, and no harmonic
stands out of the noise, so SFDR is 81.3 dB or more in every seed. The
plots below show the sixth seed at ff_1v89_70c, the seed with the largest
DNL before trim at that corner (``make plots``).

.. image:: dnl.png

.. image:: spectrum.png

The model's residual gain error at trim code 100, from its fixed capacitance
and sampled charge, is +0.022, +0.028 and +0.003 % at tt, ss and ff without
mismatch, against dac_gain's +0.005, +0.010 and +0.001 % on transistors
(agreement bench, own row model_gain_check, at most 0.05 % apart). At the
eight DC inputs the model and the transistors give the same codes at every
corner. The array's own DNL, from
its extraction alone, is given in section 9.

8. Trim
-------

Each side's 256 Cu and 128 Cu capacitors carry a bank of three trim
capacitors whose MIM is Cu/16, Cu/8 and Cu/4. Each piece also carries its
wiring to the top plate, its met3 bottom plate under the top plate's met4
strap. In a full unit that wiring is part of Cu, but in the small pieces it
is a large share, so the bits weigh more than their MIM: with their wiring
they are 0.085, 0.146 and 0.267 Cu at tt_1v80_27c, and 0.082 to 0.089, 0.141
to 0.151 and 0.261 to 0.274 Cu from ff_1v89_70c to ss_1v71_0c, on both sides
(c_t8_0_ff to c_t8_2_ff and c_t7_0_ff to c_t7_2_ff over lsb_ff, array bench,
``signoff run signoff/cdac_array.toml`` in the CI run of commit 21e68b9).
Both sides share the pins trim_msb[2:0] and trim_msb1[2:0]. The logic gates
each trim capacitor's driver with its own pin and its side's main bit, so an
enabled trim capacitor switches with its main capacitor and a disabled one
holds its bottom plate at vss. The main capacitors are sized to their binary
weight at code 3'b100, which enables the Cu/4 piece alone. From there the
code reaches -0.267 Cu at 3'b000 and +0.231 Cu at 3'b111 at tt, and the steps
of the code are uneven: from 0.036 Cu (3'b011 to 3'b100) to 0.085 Cu, that is
0.07 to 0.17 LSB.

The trim is set once in production from codes alone. A slow differential
ramp is applied at the mid trim codes, with at least 16 conversions a code
over the whole range, and the code histogram is formed from it. A weight
error of the 256 Cu capacitor changes the width of code 512 alone. An error
of the 128 Cu capacitor changes codes 256 and 768, and code 512 with the
opposite sign, because the weights below the 256 Cu capacitor include the
128 Cu capacitor. The error at each transition is read from the cumulative
histogram as the step between lines fitted to the 16 transition levels on
either side, leaving out the two levels nearest the transition, which
comparator noise smears. The procedure assumes that each trim step moves a
transition by 0.125 LSB, the step of a Cu/16 MIM on both sides, as the table
below gives; it is the procedure's step, not what each step of the drawn
banks does.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Transition
     - Per step of trim_msb
     - Per step of trim_msb1
   * - 255 to 256
     - 0
     - +0.125 LSB
   * - 511 to 512
     - +0.125 LSB
     - -0.125 LSB
   * - 767 to 768
     - 0
     - +0.125 LSB

The three errors are predicted at each of the 64 code pairs, and the pair
with the smallest worst error is programmed. With the assumed step, an error
from -0.375 to +0.5 LSB at a transition can be corrected. Where a larger
error needs a code beyond the range, the end code is used and the procedure
reports it. In the model runs of section 7 the procedure chose trim_msb 4 to
5 and trim_msb1 3 to 4 at tt, 5 to 7 and 5 to 6 at ss, and 2 to 3 and 1 to 2
at ff, and no seed needed a code beyond the range.

9. Capacitor array
------------------

The cell cdac_array holds the capacitors of one DAC side and nothing else, and
its extraction loads both sides of the converter. Its 520 active pieces sit on
a 23 x 23 grid of 7.5 um pitch inside one ring of dummy units, whose plates
are both on vss. The unit Cu is a 5 x 5 um cap_mim_m3_1. Every capacitor of
4 Cu or more is placed in pairs that are point-symmetric about the centre,
but for one odd unit each of the 256 Cu and 128 Cu capacitors, and these two
capacitors are interleaved over the whole grid. The single pieces, the gain
units and the 2 Cu and 4 Cu capacitors sit around the centre, with the 1 Cu
unit in the centre slot. Bottom plates are met3 squares, each reached through
a via2 from a met2 track of its own net that runs under the row. The top
plate is reached by a 0.6 um met4 strap over every active column, and the
straps meet in a met5 bar that runs along the middle of the dummy ring's
upper row, so that grounded metal and not bare field lies under it. Each gain
unit adds a 16.4 um met4 plate on the top net between met3 and met5 plates of
its own net, outside the MIM grid, so that part of it does not follow the MIM
corner, as most of the fixed top-plate capacitance does not.

Nine spare slots of the grid hold dummies. Eight end the two outer columns
on each side, at the top and bottom rows of the grid. The ninth lies two
slots from the centre, at column -2 and row 0 of the placement table (the
1 Cu unit at 0, 0), and faces the odd unit of the 256 Cu capacitor (b8) at
2, 0 across the centre.

The cell's outline is a routing keep-out on every layer for the level above.
The kit has no metal above met5, so nothing can shield the top plate from
above, and a wire over the array would couple straight into it.

.. image:: cdac_array.png

The pieces of each capacitor are listed below, with their worth at tt from
the kit model's area and perimeter terms. The worths are the MIM's alone and
leave out each piece's wiring to the top plate (section 8 gives the trim
bits with it).

.. list-table::
   :header-rows: 1
   :widths: 26 50 24

   * - Net
     - Pieces
     - Worth at tt
   * - b8
     - 254 units of 5 um, one filler of 3.34 um
     - 254.459 Cu
   * - b7
     - 126 units of 5 um, one filler of 3.34 um
     - 126.459 Cu
   * - g8, g7
     - two pieces of 1.965 um each and a metal plate of 50.6 fF
     - 1.291 Cu each
   * - t8_2, t8_1, t8_0 and t7_2, t7_1, t7_0
     - one piece each of 2.42, 1.67 and 1.14 um
     - 0.249, 0.125 and 0.063 Cu
   * - b6 to b0
     - 64, 32, 16, 8, 4, 2 and 1 units
     - binary
   * - bt
     - one unit
     - 1 Cu

The array's figures are given in the table below, from its flat extraction
alone (``signoff run signoff/cdac_array.toml``, array bench). The DNL rows
are in LSB of one side, that is 1 Cu of that side's array (the row "One Cu
with its wiring"). The mismatch row draws 30 fixed seeds at each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (limit)
     - tt_1v80_27c
     - ss_1v71_0c
     - ff_1v89_70c
   * - DNL of the binary weights, mid trim codes, LSB of one side (at most
       0.5 LSB, own row 0.2 LSB)
     - 0.036
     - 0.061
     - 0.161
   * - DNL with mismatch, mean + 3 sigma of 30 seeds, LSB of one side (at
       most 0.5 LSB)
     - 0.080
     - 0.105
     - 0.204
   * - One Cu with its wiring (fF)
     - 54.35
     - 62.63
     - 46.81
   * - Gain unit with its metal plate (fF)
     - 71.2
     - 75.1
     - 67.8
   * - Top plate to ground (fF)
     - 87.2
     - 87.2
     - 87.2
   * - b8 over b0
     - 254.46
     - 254.47
     - 254.45

The cell measures 211.5 x 211.2 um (44,658 um2). Its sign-off (``signoff
run signoff/cdac_array.toml`` in the CI run) ended in SIGNOFF PASS, with DRC
clean in the kit's KLayout deck and in Magic's full rules, LVS matched with
20 devices and 20 ports, and the planted fault caught. The converter's
benches load a reduced form of the extraction, with one instance for each
capacitor group and all of Magic's coupling capacitors.

10. Open items
--------------

Every binding row of the specification and every own row is met at every
corner and sample (sections 4.2, 4.3 and 7, and the README's results), and
``signoff run signoff/weilo.toml`` in the CI run of ``make check`` ends in
SIGNOFF PASS. signoff/pending lists only the comparator's drawn layout, the
specification's later work, as not built. The following limitations are
known.

- The model takes the comparator as an offset and a Gaussian noise drawn at
  each trial. It leaves out the latch's kickback, the DAC's settling and the
  switch's hold droop, which the transistor benches cover, and it is compared
  with the transistors at the eight DC inputs only.
- The gain units cancel the fixed top-plate capacitance, 130 to 142 fF a
  side, at trim code 100. At trim codes 000 and 111 the residual goes just
  beyond 0.1 %, as the architecture expects.
- The preamplifier contributes 0.29 to 0.36 mV rms of the comparator noise,
  above the architecture's 0.2 mV budget but inside the limit.
- The comparator's offset sigma of 8.45 mV over seeds 1 to 30 is above the
  architecture's estimate of about 5 mV. The offset sweep leaves out the
  mismatch of the regenerative devices and any dynamic offset.
- The logic's timing is closed on the stock flow's own netlist, at Liberty
  corners of 1.60 and 1.95 V, outside the macro's supply range, because the
  kit has no views at 1.71 and 1.89 V. The stress bench leaves the logic's
  standard cells out for the same reason.
- The static trims, the switches and the preamplifier are simulated
  without mismatch in the converter's transistor benches, and so is the
  stress bench. The stress bench judges the last two of three conversions,
  not the release of reset, and runs at the input common mode of 1.10 V
  only.
- Only the capacitor array is drawn. The switches, comparator, drivers and
  logic have no layout, so the macro has no outline, pin placement or area
  yet.
