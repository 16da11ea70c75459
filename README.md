# Weilo

Weilo is a 10-bit, 200 kS/s fully differential successive-approximation ADC, delivered as an analog hard macro on SKY130 (sky130A) for wearable ECG and EEG acquisition. The input is sampled on the top plates of two binary cap_mim_m3_1 arrays through bootstrapped NMOS switches, whose gate rides about vdd above the input while the switch is closed. A resistively loaded NMOS preamplifier, biased by a self-biased cascoded mirror, drives a StrongARM latch. SAR logic synthesised to sky130_fd_sc_hd sets the bottom plates with complementary set-and-test switching, through one driver a bit whose rising and falling plates move together. Two gain units a side cancel the gain error that the fixed top-plate capacitance causes. A conversion takes 12 clock cycles of the 2.4 MHz clock: two to sample and ten to decide bits.

This release replaces the boosted T-switch with a bootstrapped switch. Its boot capacitor is charged by a PMOS that needs no clock, so the capacitor is full after any reset, and while rst_n is low the logic holds the switches open and stops the latch clock. The first conversion after reset is exact. The gate pull-down runs through a 5 V native cascode, and every device of the analog cells stays within the kit's operating voltages at every corner (stress bench). The gain units are sized again for the smaller fixed capacitance that the new switch leaves, and the capacitor array is drawn and signed off again. The drawn capacitor array of one side, signed off on its own with DRC, LVS and its extraction, loads both sides of the converter's benches. The switches, comparator, drivers and logic are schematics, and the datasheet is `doc/datasheet.rst`.

## 1. Block diagram

```
 vinp ── 1 kOhm ──┬──► sample_switch ──► top_p ──┬──► preamp ──┐
                  └──► gain units ──┐            │             ├──► strongarm_latch ──► dec ──┐
                                    cdac (P) ────┘             │                              │
 vinn ── 1 kOhm ──┬──► sample_switch ──► top_n ──┬──► preamp ──┘                              ▼
                  └──► gain units ──┐            │       ▲                                sar_logic ──► data[9:0], valid
                                    cdac (N) ────┘   bias_mirror                              │
 vref ── 50 Ohm ──► cdac drivers, P and N ◄── dp, dn, dpt, dnt, trims ◄───────────────────────┤
 clk  ── 50 Ohm ──► sar_logic                 samp, cmp_clk ◄─────────────────────────────────┘
```

## 2. Results

The table below gives every figure of this release with the run that made it. `check` is the `signoff run signoff/weilo.toml` of `make check` on the committed sources (the CI run of section 4), and `sim BENCH CORNER` is `signoff sim signoff/weilo.toml BENCH --corner CORNER`. The column "from" says what was simulated: the schematic of the switches, comparator, drivers and logic with the drawn array's extraction on both sides, a block alone, the RTL, the logic as routed by the stock flow, or the model, whose parameters come from its own block runs (section 7). The array's own figures, from its flat extraction alone, are in section 6.

| figure | limit | value at tt / ss / ff | from | run |
|---|---|---|---|---|
| dc8.max_error_lsb, rows dc_typical and dc_corners | at most 2 LSB | 0 / 0 / 0 (codes 64, 200, 341, 490, 533, 682, 823, 960 exact) | schematic, extracted array | check |
| first conversion after reset, read from dc8's outputs | exact | 960 / 960 / 960 for the centre of code 960 | schematic, extracted array | check (dc8.txt of each corner) |
| dc8.max_error_lsb at ff, 70 C, 1.71 V | at most 2 LSB | 0 (every code exact; code 960 read 961 in the fourth release) | schematic, extracted array | sim dc8 ff_1v89_70c with --at vdd=1.71 |
| stress.analog_*_held_margin_mv, own rows stress_analog_vgs_held, _vgd_held, _vds_held, _vbs_held | at least 0 mV | least of the four 64.5 / 71.9 / 45.2 (vbs / vbs / vgs) | schematic, extracted array | check |
| stress.analog_*_peak_margin_mv, own rows stress_analog_vgs_peak, _vgd_peak, _vds_peak, _vbs_peak | at least 0 mV | least of the four 41.9 / 35.3 / 31.7 (vbs / vbs / vgs) | schematic, extracted array | check |
| stress.switch_*_held_margin_mv, own rows stress_switch_vgs_held, _vgd_held, _vds_held, _vbs_held | at least 0 mV | least of the four 92.9 / 90.2 / 58.1 (vbs / vbs / vgd) | schematic, extracted array | check |
| stress.switch_*_peak_margin_mv, own rows stress_switch_vgs_peak, _vgd_peak, _vds_peak, _vbs_peak | at least 0 mV | least of the four 25.0 / 9.6 / 41.9 (vbs / vbs / vds) | schematic, extracted array | check |
| stress.*_devices_over, devices over any limit, held and peak | none | 0 / 0 / 0 | schematic, extracted array | check |
| stress.code_high and code_low, the judged conversions | within 2 LSB of 1023 and 0 | 1022 / 1022 / 1023 and 0 at every corner (+511 LSB sits on the transition from 1022 to 1023) | schematic, extracted array | check |
| power.total_uw, rows power and power_stretch | at most 150 uW (stretch 80) | 48.79 at tt (supply 38.17, reference 10.59, clock 0.03) | schematic, extracted array | check |
| startup.settle_us, row bias_startup | at most 10 us | 0.37 / 0.53 / 0.28 | schematic, comparator alone | check |
| startup.tail_op_ua, band of the startup bench | 6.7 to 26.8 uA | 13.42 / 11.45 / 16.76 | schematic, comparator alone | check |
| cmp_noise.noise_mv, row comparator_noise (estimate) | at most 0.5 mV rms | 0.330 / 0.302 / 0.371 | schematic, extracted array | check |
| cmp_noise.preamp_mv and latch_mv, printed (estimates referred to the input) | none | 0.322 and 0.075 / 0.295 and 0.064 / 0.361 and 0.086 | schematic, extracted array | check |
| cmp_noise.preamp_gain, printed | none | 8.10 / 8.22 / 7.97 | schematic, extracted array | check |
| cmp_speed.decision_ns, row comparator_decision | at most 100 ns | 0.72 at ss | schematic, extracted array | check |
| cmp_speed.tail_margin_mv, own row tail_margin | at least 0 mV | 61.6 at ss | schematic, extracted array | check |
| cmp_offset.offset_abs_mv, own row comparator_offset (no mismatch) | at most 0.47 mV | 0.000 / 0.000 / 0.000 | schematic, comparator alone | check |
| cmp_offset.offset_mv, own row comparator_offset_spread (sigma of 30 fixed seeds, printed) | none | 8.45 / 8.45 / 8.46 | schematic, comparator alone | check |
| switch.ron_max_ohm, own row switch_ron | at most 1600 Ohm | 81.5 at ss | schematic, switch alone with kit MIM loads | check |
| switch.droop_lsb, own row switch_droop | at most 0.1 LSB | 0.000114 at ff, 1.71 V | schematic, switch alone with kit MIM loads | check |
| switch.droop_high_lsb, own row switch_droop_high | at most 0.1 LSB | 0.000165 at ff, 1.71 V | schematic, switch alone with kit MIM loads | check |
| dac_gain.gain_err_100_pct, own row dac_residual_gain | -0.1 to 0.1 % | +0.005 / +0.010 / +0.001 | schematic, extracted array | check |
| dac_gain.gain_err_000_pct and gain_err_111_pct, printed | none | -0.115 and +0.108 / -0.113 and +0.117 / -0.117 and +0.100 | schematic, extracted array | check |
| dac_gain.step_err_50ns_lsb, printed | none (budget 0.1 LSB) | 0.0013 / 0.0017 / 0.0009 | schematic, extracted array | check |
| dac_gain.cfixed_ff, printed (fixed top-plate capacitance a side) | none | 135.3 / 142.0 / 129.9 | schematic, extracted array | check |
| dac_gain.gain_err_100_pct and step_err_50ns_lsb at ff, 70 C, 1.71 V | own row -0.1 to 0.1 %, budget 0.1 LSB | -0.004 and 0.0030 | schematic, extracted array | make crossings (ff_1v71_70c) |
| dac_gain.c256_over_c1, printed | none (254.46 from the sizes) | 254.46 at tt | schematic, extracted array | check |
| logic_sim.failures, row logic_bench | 0 | 0 (every code from 0 to 1023 found in order, every trim output checked at all 64 trim codes, the reset sequence and the first conversion after each release checked) | RTL | check |
| logic_reset.unknown_outputs, row logic_reset | 0 | 0 (45 output bits; samp and cmp_clk low through reset) | RTL | check |
| logic_flow.setup_slack_ns, row logic_setup_slack | at least 0 ns | 107.15 (slow corner) | routed logic, stock flow | check |
| logic_flow.hold_slack_ns, row logic_hold_slack | at least 0 ns | 0.090 (fast corner) | routed logic, stock flow | check |
| logic_flow.route_violations, row logic_route | 0 | 0 | routed logic, stock flow | check |
| model.dnl_untrimmed_lsb, row dnl_untrimmed (printed), worst of 10 seeds | none | 0.219 / 0.250 / 0.469 | model | check |
| model.dnl_trimmed_lsb, row dnl_trimmed, worst of 10 seeds | at most 0.5 LSB | 0.218 / 0.188 / 0.218 | model | check |
| model.sndr_db, row sndr_trimmed, worst of 10 seeds | at least 56 dB | 59.92 / 60.07 / 59.70 | model | check |
| model.sfdr_db, row sfdr_stretch (stretch), worst of 10 seeds | at least 72 dB | 83.4 / 82.8 / 81.3 (every seed above 72) | model | check |
| model.sndr_db without mismatch, own row sndr_nominal | at least 59 dB | 59.93 at tt | model | check |
| agreement.max_code_diff_lsb, row agreement | at most 1 LSB | 0 / 0 / 0 (all eight codes equal) | model and transistors, extracted array | check |
| agreement.gain_err_diff_pct, own row model_gain_check | -0.05 to 0.05 % | +0.016 / +0.019 / +0.002 (model +0.022 / +0.028 / +0.003 against dac_gain +0.005 / +0.010 / +0.001) | model and transistors, extracted array | check |

The stress bench judges 469 analog MOSFETs outside the sample switches and the 58 of the two switches with their phase logic, over the last two of three conversions from reset (+511 and -512 LSB), for |VGS|, |VGD|, |VDS| and forward body bias. A level held for 1 ns is held to 1.95 V (forward bias 0.3 V for an NMOS, 0.1 V for a PMOS) and a peak to what five kit inv_2 at fanout four reach at ff with a 1.95 V supply (2.012 V for |VGS| and |VGD|, 1.997 V for |VDS|, design note 5.9). The 5 V native cascode of each switch's gate pull-down is held to its own range, 5.5 V on every terminal pair and 0.3 V of forward bias. The sar_logic standard cells are left out, because the kit characterises them only up to that supply. Each row prints its worst device and instant in the run folder's stress_report.txt. The review of the fourth release counted 4, 10 and 4 devices over a held limit at tt, ss and ff, all in its T-switch, and the same bench 98, 53 and 146 on the third release (design note 5.8).

The comparator's input-referred offset with mismatch has a sigma of 8.45 mV (3.6 LSB) over 30 fixed seeds at each of the three corners (check, row comparator_offset_spread). It is the DC offset of the preamplifier together with the latch's input pair referred through the preamplifier gain, from a DC sweep with the latch held in its integration phase. It shifts every code alike, and no limit of the specification bounds it. The same sweep without mismatch reads 0.000 mV.

Rows that are not met or not built are listed in `signoff/pending`, which CI prints. In this release every row is met, and it lists only the comparator's drawn layout, which is not built yet.

## 3. Ports

The macro has the following ports.

| port | direction | description |
|---|---|---|
| vinp, vinn | analog in | differential input, 2.4 Vppd full scale, common mode 1.10 V |
| vref | analog in | 1.2 V reference, supplies the DAC drivers |
| clk | in | 2.4 MHz conversion clock, 50 % duty |
| rst_n | in | asynchronous reset, active low |
| trim_msb[2:0] | in | static trim of the 256 Cu capacitor, mid code 3'b100 |
| trim_msb1[2:0] | in | static trim of the 128 Cu capacitor, mid code 3'b100 |
| data[9:0] | out | offset-binary result, loaded at the end of each conversion |
| valid | out | high for one clock cycle when data[9:0] is loaded |
| vdd, vss | supply | 1.71 to 1.89 V, shared by analog and logic |

The ideal transfer is code = floor(vd / LSB) + 512, clipped to 0 and 1023, with LSB = 2 vref / 1024 = 2.34 mV.

## 4. Building and testing

The project needs the sky130A kit under `$PDK_ROOT`, ngspice 45, xschem, Magic, Yosys with read_slang, Icarus Verilog, Python 3 with numpy and pytest (and matplotlib for `make plots`), and `signoff`, the sign-off command installed on the design machines. `signoff` runs the benches at the corners and judges each figure against the specification's limits in `signoff/weilo.limits.toml` and `signoff/cdac_array.limits.toml`, locked copies that are never edited here. Only a run whose last line reads SIGNOFF PASS is signed off. While items stand in `signoff/pending` the verdict is SIGNOFF OPEN.

The commands below cover normal use.

| command | what it does |
|---|---|
| `make dc8` | builds the netlists, the layout and its extraction, and converts the eight DC inputs at tt_1v80_27c |
| `make layout` | draws cdac_array in Magic into build/layout |
| `make plots` | draws the layout picture and, with matplotlib (installed when missing), the plots of `doc/datasheet.rst` from the run folders of `signoff sim signoff/weilo.toml power` and `model` at tt_1v80_27c (POWER_RUN and MODEL_RUN override them) |
| `make crossings` | runs the shortest bench of each block at the crossings of the specification's ranges (not in CI, recorded in `doc/design_notes.rst`, section 6) |
| `make check` | builds everything from source, runs the Python tests, `signoff run signoff/cdac_array.toml` and `signoff run signoff/weilo.toml` whole, and prints `signoff/pending` |

`make check` is the test command that CI (`.ci/run`) calls. From a fresh clone with an empty HOME and a read-only copy of the shared folder beside it, it took 15.7 minutes on 8 cores on commit 916508f, whose sources are those of this release, with at most 8.9 GB of memory in use and at most 1.30 GB in one ngspice process. Under `taskset -c 0,1` it took 48.7 minutes on 2 cores (commit eefedf0, whose circuits and benches are those of this release, with the machine otherwise idle), against 47.4 minutes for the fourth release. The array's sign-off and the converter's both ended in SIGNOFF PASS, with the three planted faults of the converter and the one of the array caught. `make logic-sim`, `make logic-reset` and `make logic-flow` run the logic's benches alone.

## 5. Run time of the top-level transients

The dc8 transient simulates the whole macro for 46.5 us on one thread: the 118 standard cells of the synthesised logic and 527 analog MOSFETs, 412 of them in the 36 DAC drivers and 58 in the two sample switches, with the drawn array's extraction on both sides. The dc8, power and stress decks, and the agreement bench's copy of dc8, set `option klu` and `option bypass=1` in their control blocks. They are not [spice] options, because every bench shares those and KLU breaks .noise. On the whole dc8 at ss_1v71_0c and ff_1v89_70c the two options left every code equal and moved the residues at the decision instants by at most 0.0013 LSB in the fourth release, and one driver a bit with them made the transient about three times faster (design note 5.7). A top-level transient holds about 1.3 GB.

In the CI run of section 4 on 8 cores, dc8 took 10.1, 9.9 and 9.5 minutes at tt, ss and ff, power 4.7 minutes, the agreement runs 10.1 to 10.6 minutes each after their model and dac_gain runs, and stress 2.9 to 3.1 minutes a corner, side by side with the other runs. On 2 cores the transients run two at a time: dc8 took 8.0 to 8.9 minutes a corner, the agreement runs 8.6 to 9.2 minutes and stress 2.7 to 2.9 minutes a corner, and the whole check 48.7 minutes, well inside CI's 120 minutes. On a machine about twice as slow, the check on commit c6122b2 took 37.7 minutes on 8 cores and 113.7 minutes on 2, which misses the aim of well under 60 (design note 5.12, open). The dc8, power and agreement benches keep their time limit of 60 minutes, and stress has 15.

## 6. Drawn capacitor array

The cell cdac_array holds the capacitors of one DAC side and nothing else, and its extraction loads both sides of the converter. `layout/array_plan.py` sizes the pieces and writes the placement table `layout/cdac_array.place` and the schematic `cells/cdac_array.sch`, and `make layout` draws the cell from the table with `layout/cdac_array.tcl` in Magic (build/layout/cdac_array.gds). The gain units are set by two constants in `layout/array_plan.py`: GAIN_UNIT_CU, the worth of each gain unit at tt (1.291 Cu), and GAIN_METAL_FF, the extracted capacitance of its metal plate (50.6 fF). When either is changed the script is run again, and the fillers of the 256 Cu and 128 Cu capacitors take up the difference.

![cdac_array](doc/cdac_array.png)

The picture is the built GDS as KLayout draws it with the kit's layer properties, made by `make plots` (`layout/render_png.py`).

The 520 active pieces sit on a 23 x 23 grid of 7.5 um pitch inside one ring of dummy units, whose plates are both on vss. The pieces of each capacitor are listed in the table below, with their worth at tt from the kit model's area and perimeter terms. The worths are the MIM's alone and leave out each piece's wiring to the top plate (the datasheet, section 8, gives the trim bits with it).

| net | pieces (capm side) | worth at tt |
|---|---|---|
| b8 | 254 units of 5 um, one filler of 3.34 um | 254.459 Cu |
| b7 | 126 units of 5 um, one filler of 3.34 um | 126.459 Cu |
| g8, g7 | two pieces of 1.965 um each, and a metal plate of 50.6 fF | 1.291 Cu each |
| t8_2, t8_1, t8_0 and t7_2, t7_1, t7_0 | one piece each of 2.42, 1.67 and 1.14 um | 0.249, 0.125 and 0.063 Cu |
| b6 to b0 | 64, 32, 16, 8, 4, 2 and 1 units | binary |
| bt | one unit | 1 Cu |

At trim code 100, b8, g8 and t8_2 add up to 256.000 Cu, and b7, g7 and t7_2 to 128.000 Cu. Every capacitor of 4 Cu or more is placed in pairs that are point-symmetric about the centre, but for one odd unit each of b8 and b7, and b8 and b7 are interleaved over the whole grid. The single pieces, the gain units, b1 and b2 sit around the centre, with b0 in the centre slot. Nine spare slots hold dummies. Eight of them end the outer columns, at rows 11 and -11 of columns -11, -10, 10 and 11, where no strap runs. The ninth lies two slots from the centre at column -2, row 0 (b0 at 0, 0), and faces the odd unit of b8 at 2, 0 across it. The gain units of this release are 0.8 Cu smaller than those of the fourth, so the odd units of b7 and bt now fill the two slots that the fourth release left as dummies.

Each bottom plate is a met3 square that fills its slot but for a 0.4 um slit, with the capm in its right part. A via2 to the left of the capm lands on the met2 track of the plate's net, which runs under the row to a met3 bus at the left edge. Each bus carries its port's label. The plates shield the tracks from the top plate. The top plate is reached by a 0.6 um met4 strap over the right edge of every active column, which spans that column's active pieces alone. The straps rise to met5 at their upper ends and meet in a met5 bar that runs along the middle of the ring's upper row, over the dummies, so that the bar has grounded metal under it and not bare field. `top` is labelled on the bar. Under the gain units the straps go on across the ring to a met5 feed over the gain units' plates.

The cell's outline is a routing keep-out on every layer for the level above. The kit has no metal above met5, so nothing can shield the top plate from above, and a wire over the array would couple straight into it.

Each gain unit also has a plate of metal above the dummy ring, outside the MIM grid: a 16.4 um met4 square on the top net between met3 and met5 squares of 18.4 um on the gain unit's own net. Its capacitance does not follow the MIM corner, as most of the fixed top-plate capacitance does not, so the residual gain error spreads by 0.15 % between ss and ff instead of 0.29 % (design note 2.7).

The array's sign-off (`signoff run signoff/cdac_array.toml`) ends in SIGNOFF PASS: DRC clean in the kit's KLayout deck and in Magic's full rules, LVS matched with 20 devices and 20 ports, and the planted fault (one unit of the 128 Cu capacitor on the 64 Cu net) caught by array_dnl. Its figures are given below, all from the flat extraction in that run. array.dnl_lsb is the largest step error at the major transitions of the binary weights at the mid trim codes, in LSB of one side, that is 1 Cu of that side's array (array.lsb_ff). The mismatch row draws 30 fixed-seed samples at each corner.

| figure | limit | tt_1v80_27c | ss_1v71_0c | ff_1v89_70c |
|---|---|---|---|---|
| array.dnl_lsb (LSB of one side, 1 Cu), rows array_dnl and array_dnl_margin | at most 0.5 LSB, own row 0.2 LSB | 0.036 | 0.061 | 0.161 |
| array.dnl_lsb with mismatch (LSB of one side, 1 Cu), own row array_dnl_mismatch (mean + 3 sigma, 30 seeds) | at most 0.5 LSB | 0.080 | 0.105 | 0.204 |
| array.lsb_ff, one Cu with its wiring | none | 54.35 | 62.63 | 46.81 |
| array.c_g8_ff, gain unit with its metal plate | none | 71.2 | 75.1 | 67.8 |
| array.top_ground_ff, top plate to ground | none | 87.2 | 87.2 | 87.2 |
| array.b8_over_b0 | none (254.46 from the sizes) | 254.46 | 254.47 | 254.45 |
| cdac_array.area_um2 | none | 44,658 (211.5 x 211.2 um) | | |

The top plate's capacitance to ground is 87.2 fF in this drawing, against 90.4 fF in the same drawing with the fourth release's gain units (design note 2.16 gives how it divides between vss and the substrate). The figures are from `signoff run signoff/cdac_array.toml` in the CI run of section 4.

The flat extraction holds 625 kit MIM instances (105 of them dummies shorted to vss) and 210 coupling capacitors, and has no inner node. The converter's benches load a reduced form of it, built by `layout/reduce_extraction.py`, with one instance for each capacitor group and all of Magic's coupling capacitors. The script checks every net pair's area and perimeter against Magic's.

## 7. Model and trim

The model (`python/weilo/model.py`) converts a differential input with the logic's switching sequence. The charge of each top plate is frozen when the switch opens, the gain units are then driven with their bits, each trial compares the two top-plate voltages with the comparator's offset and a fresh draw of its noise, and the P-side termination rises before the tenth trial. The trims are weighed as the logic gates them. Its parameters come from block simulations that the model bench (`python/weilo/model_bench.py`, a command bench) runs at the run's corner and mismatch seed through signoff's header and netlist, as listed below.

| parameter | block simulation |
|---|---|
| every capacitance of each side | the array bench's AC method on two instances of the extracted array, so that each side draws its own mismatch |
| fixed top-plate capacitance | the array's top plate to ground, the 10 fF wire estimate, and the sample switch and comparator input at the common mode, from a slow antiphase ramp of both top plates with the switches held open |
| extra sampled charge | a transient that samples seven inputs onto the array's capacitance through the real switch and comparator and reads the charge left when the switch opens, plus the front end's large-signal charge beyond its capacitance at the common mode (cubic in the input) |
| comparator offset | the cmp_offset deck |
| comparator noise, drawn at each trial | the cmp_noise deck |
| kT/C, drawn at sampling | each side's total capacitance |

The model bench prints the DNL of a ramp of 64 points a code before and after trim, and the SNDR and SFDR of a coherent 1 kHz sine at -1 dBFS (8192 samples, 41 cycles) after trim, with one seed driving all noise. The agreement bench (`python/weilo/agreement_bench.py`) runs dc8's deck on transistors and the model without mismatch and noise at the same corner, and prints the largest code difference over the eight inputs. It also runs dac_gain's deck and compares the model's residual gain error at trim code 100 with it, which checks the fixed capacitance and sampled charge that the model takes (own row model_gain_check). The agreement bench takes its trim codes from the run parameters trim_msb and trim_msb1 (`--at trim_msb=1 --at trim_msb1=1`), mid-scale when they are not set.

The production trim (`python/weilo/trim.py`) sees only codes. A ramp is converted at the mid trim codes, and the error at each transition where the 256 Cu and 128 Cu capacitors switch (codes 255 to 256, 511 to 512 and 767 to 768) is read from the cumulative code histogram as the step between lines fitted on either side. The procedure assumes that one step of either trim moves a transition by 0.125 LSB, the step of a Cu/16 MIM on both sides (the 128 Cu trim moves code 512 the other way). The drawn steps are uneven, because each trim piece also carries its wiring (the datasheet, section 8). The procedure predicts the three errors at all 64 code pairs and picks the pair with the smallest worst error. A code beyond the range is replaced by the nearest end code, and the procedure says so.

The planted fault preamp_tail_slip narrows the preamplifier's tail device from 60 to 6 um. The model bench then reads a comparator noise of 0.86 mV and an SNDR of 56.8 dB at tt_1v80_27c without mismatch (56.807 dB in the faults check of the CI run of section 4; 0.91 mV and 56.5 dB in the third release, before the latch's gate capacitors and the finger-width binning), which fails the own row sndr_nominal (59 dB, the SNDR that quantisation and the specification's 0.5 mV noise limit allow). The fault reruns that one run rather than the 30 mismatch runs of the locked rows.

![DNL before and after trim](doc/dnl.png)

![spectrum](doc/spectrum.png)

The plots are from the sixth mismatch sample at ff_1v89_70c in the model bench's run of the check (section 4), the seed with the largest DNL before trim at that corner, drawn by `make plots` (`doc/plots.py`, with POWER_RUN and MODEL_RUN set to that run's folders). With the bootstrapped switch no harmonic stands out of the noise, and the SFDR is 81.3 dB or more in every seed at every corner. The T-switch of the fourth release left a third harmonic that held it to 71.5 dB in one seed at ff.

## 8. Logic

The SAR logic has three benches with no analog corner. logic_sim (`make logic-sim`) converts a fine ramp and trim-code sweeps around an ideal DAC and comparator that weigh the trim capacitors, and checks at every trial that each trim output equals its own pin ANDed with its own side's bit, for all 64 trim codes. It also checks that samp and cmp_clk stay low through reset, that samp rises at the first edge after release and falls two edges later, and that the first conversion after each release is whole and correct. logic_reset (`make logic-reset`) holds rst_n low while every input is unknown, then random with a fixed seed, and counts the output bits that are still unknown after reset. logic_flow (`make logic-flow`, `flow/logic_flow.sh`) runs the kit's stock OpenROAD flow on sar_logic for sky130hd in build/logic_flow, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty of sky130_fd_sc_hd, a 2.4 MHz clock, a 5 % derate and a hold margin of 0.1 ns, and prints the worst slacks and the detailed router's violations from the flow's own reports. The flow synthesises the RTL again and adds port and hold buffers, so its netlist is not the Yosys netlist (`flow/synth.tcl`) that the converter's benches simulate as transistors. The planted fault trim_gating reverses the P-side trim bits of the 256 Cu capacitor and is caught by logic_bench.

The converter's transients run at reltol = 1e-4. At 1e-3 a cut of dc8 skipped its MSB trial, because the kit's dfrtp flip-flop of the cycle counter lost its state within one time step at the clock edge, and the logic alone on an ideal clock failed the same way. That is the solver's integration error, not a race in the logic, so the RTL is unchanged (design note 4.7).

## 9. Files

The sources are arranged as follows.

| folder | contents |
|---|---|
| cells/ | xschem schematics of the eight leaf cells (cdac_array typed out by `layout/array_plan.py`) |
| netlist/ | hand-written SPICE above the leaves: cdac, comparator, weilo_adc |
| layout/ | sizing and placement script of the capacitor array, its placement table, the Magic script and the reduction of its extraction |
| rtl/ | sar_logic.sv |
| flow/ | Yosys synthesis script, the stock-flow script of sar_logic with its settings and constraints |
| benches/ | ngspice testbenches, the kit inverter chain that sets the stress bench's peak limits, and the script that types out the bit sources of dac_gain |
| python/weilo/ | ACM sizing, measurements, the stress bench's margins and save list, converter of the synthesised netlist to SPICE, the model, its block runs and benches, the trim procedure |
| tests/ | Python tests, the logic testbench, planted faults |
| signoff/ | locked limits, the sign-off configurations of the converter and the array, the open items |
| crossings/ | configuration of the crossing runs, kept out of signoff/ because CI does not run it |
| doc/ | datasheet, design review, design notes, plots and `doc/plots.py`, which draws them from run folders |

The preamplifier is sized by `python3 -m weilo.acm`, which fits n and mobility of nfet_01v8 from ngspice sweeps at tt, fits the Early voltage as an affine function of L over 0.35, 0.5 and 0.7 um and reads it at the pair's length, and derives the pair's W and L at i_f = 8 ("A graphical tool for the design of MOS transistors in analog circuits", sections 2.4 and 2.5). Its predicted gain is within 5 % of the simulated preamplifier's (tests/test_acm_gain.py, 7.70 against 8.10 at tt).

## 10. Open items

`signoff run signoff/weilo.toml` and `signoff run signoff/cdac_array.toml` both end in SIGNOFF PASS in the CI run of section 4, and `signoff/pending` lists no row, only the comparator's drawn layout as not built (the next release). The limitations below are known and are not rows of the specification.

The bootstrapped switch departs from the plan in two places, which one reviewer read and simulated after the design was done (design review, section 7), not before as with the plan. Its boot capacitor is charged by a PMOS whose gate is the switch's gate, not by an NMOS with a pumped gate, because a pump holds no charge through a reset that keeps the switch in hold (design note 1.8). Its gate pull-down runs through a 5 V native device (nfet_05v0_nvt), because a 1.8 V cascode takes 2.84 V across it as the switch opens (design note 1.11). That device needs the kit's thick-oxide layers when the switch is drawn. The review's three findings are minor and handled: a 14 um switch for the first sample after a long reset, and a minimum source resistance of 1 kOhm and a minimum reset of 100 ns in the datasheet.

The stress bench judges the last two of three conversions from reset, not the release of reset, at the input common mode of 1.10 V only and at the three corners of the limits, and it runs without mismatch. The skew corners sf and fs, the ends of a common-mode range and the reset sequence are the next release's (design review U1 to U4). The least margin of this release is 9.6 mV, the forward-bias peak of the switch's MPH at ss_1v71_0c.

The model takes the comparator as an offset and a Gaussian noise drawn at each trial. It leaves out the latch's kickback onto the top plates, the DAC's settling and the switch's hold droop, which the transistor benches cover (dc8, dac_gain, switch), and the agreement bench compares the two at the eight DC inputs only. The model bench runs the comparator's decks in the same run as the arrays, so one seed draws both, but each deck draws its own devices, and the comparator of the noise deck is not the one of the offset deck. The noise deck sets the charge of the switches' boot capacitors in its operating point through 1 Gohm, because an operating point cannot know it (design note 5.11).

The fixed top-plate capacitance, 130 to 142 fF a side (dac_gain.cfixed_ff), is now within its 150 fF budget, and the gain units cancel it within 0.010 % at trim code 100 at every corner. The residual goes just beyond 0.1 % at trim codes 000 and 111 (-0.117 to +0.117 %), as the design review's DR15 expects. The agreement bench was run once at tt_1v80_27c with both trim codes at 001 and at 110 in the third release (design note 7.6).

The preamplifier contributes 0.29 to 0.36 mV rms of the comparator noise, above its 0.2 mV budget but inside the limit. The latch's estimate leaves out the reset devices' kT/C and the noise of regeneration, and the offset sweep leaves out the mismatch of the regenerative devices and any dynamic offset. The comparator's offset sigma of 8.45 mV over seeds 1 to 30 is above the architecture's estimate of about 5 mV and is not yet reconciled with a 300-seed run (design review T9, sixth release).

The logic's flow closes timing on its own re-synthesised netlist, not on the Yosys netlist that the converter's benches simulate, and its Liberty corners (1.60 and 1.95 V) lie outside the macro's supply range because the kit has no views at 1.71 and 1.89 V. The stress bench leaves the logic's standard cells out for the same reason.

The static trims, the switches and the preamplifier are simulated without mismatch in the converter's transistor benches. Only the capacitor array is drawn, so the macro has no outline, pin placement or area yet.
