# Weilo

Weilo is a 10-bit, 200 kS/s fully differential successive-approximation ADC, delivered as an analog hard macro on SKY130 (sky130A) for wearable ECG and EEG acquisition. The input is sampled on the top plates of two binary cap_mim_m3_1 arrays through CMOS T-switches. A resistively loaded NMOS preamplifier, biased by a self-biased cascoded mirror, drives a StrongARM latch. SAR logic synthesised to sky130_fd_sc_hd sets the bottom plates with complementary set-and-test switching. Two gain units a side cancel the gain error that the fixed top-plate capacitance causes. A conversion takes 12 clock cycles of the 2.4 MHz clock: two to sample and ten to decide bits.

This release is the whole converter at transistor level from schematics. Corners are run and printed. The array is not drawn yet, so every figure below is from the schematic with estimated wire loads.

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

The table below gives every figure of this release with the run that made it. A run named `sim BENCH CORNER` is `signoff sim signoff/weilo.toml BENCH --corner CORNER` on the committed sources. All figures are from the schematic.

| figure | limit | value | corner | run |
|---|---|---|---|---|
| dc8.max_error_lsb, row dc_typical | at most 2 LSB | 0 (codes 64, 200, 341, 490, 533, 682, 823, 960 exact) | tt_1v80_27c | sim dc8 tt_1v80_27c |
| dc8.max_error_lsb, row dc_corners (schematic array) | at most 2 LSB | 0 | ss_1v71_0c | sim dc8 ss_1v71_0c |
| dc8.max_error_lsb, row dc_corners (schematic array) | at most 2 LSB | 0 | ff_1v89_70c | sim dc8 ff_1v89_70c |
| power.total_uw, rows power and power_stretch | at most 150 uW (stretch 80) | 45.5 (supply 38.3, reference 7.2, clock 0.03) | tt_1v80_27c | sim power tt_1v80_27c |
| startup.settle_us, row bias_startup | at most 10 us | 0.38 / 0.54 / 0.28 | tt / ss / ff | sim startup at each corner |
| startup.tail_op_ua, band of the startup bench | 6.7 to 26.8 uA | 13.42 / 11.45 / 16.76 | tt / ss / ff | sim startup at each corner |
| cmp_noise.noise_mv, row comparator_noise (estimate, schematic DAC) | at most 0.5 mV rms | 0.334 / 0.304 / 0.375 | tt / ss / ff | sim cmp_noise at each corner |
| cmp_noise.latch_mv, printed (latch referred to the input) | none | 0.088 / 0.075 / 0.101 | tt / ss / ff | sim cmp_noise at each corner |
| cmp_offset.offset_abs_mv, own row comparator_offset (no mismatch) | at most 0.47 mV | 0.000 | tt / ss / ff | sim cmp_offset at each corner |
| cmp_offset.offset_mv, own row comparator_offset_spread (sigma, printed) | none | 8.45 / 8.45 / 8.46 | tt / ss / ff | sim cmp_offset at each corner with --samples 30 |
| cmp_speed.decision_ns, row comparator_decision | at most 100 ns | 0.53 | ss_1v71_0c | sim cmp_speed ss_1v71_0c |
| cmp_speed.tail_margin_mv, own row tail_margin | at least 0 mV | 61.6 | ss_1v71_0c | sim cmp_speed ss_1v71_0c |
| switch.ron_max_ohm, own row switch_ron | at most 1600 Ohm | 1342 | ss_1v71_0c | sim switch ss_1v71_0c |
| switch.droop_lsb, own row switch_droop | at most 0.1 LSB | 9.9e-5 | ff_1v89_70c at 1.71 V | sim switch ff_1v89_70c with --at vdd=1.71 |
| dac_gain.gain_err_100_pct, own row dac_residual_gain | -0.1 to 0.1 % | +0.001 / +0.095 / -0.095 | tt / ss / ff | sim dac_gain at each corner |
| dac_gain.gain_err_000_pct, printed | none | -0.110 / -0.021 / -0.203 | tt / ss / ff | sim dac_gain at each corner |
| dac_gain.gain_err_111_pct, printed | none | +0.084 / +0.186 / -0.018 | tt / ss / ff | sim dac_gain at each corner |
| dac_gain.step_err_50ns_lsb, printed | none (budget 0.1 LSB) | 0.0013 / 0.0030 / 0.0073 | tt / ss / ff | sim dac_gain at each corner |
| dac_gain.c256_over_c1, printed | none (254.2 from the instance sizes) | 253.9 | tt_1v80_27c | sim dac_gain tt_1v80_27c |
| logic_sim.failures, row logic_bench | 0 | 0 (every code from 0 to 1023 found in order) | none (RTL) | sim logic_sim |

Rows that are not met, not built or not yet judged on the extracted array are listed in `signoff/pending`, which CI prints.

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

The project needs the sky130A kit under `$PDK_ROOT`, ngspice 45, xschem, Magic, Yosys with read_slang, Icarus Verilog, Python 3 with numpy and pytest, and `signoff`, the sign-off command installed on the design machines. `signoff` runs the benches at the corners and judges each figure against the specification's limits in `signoff/weilo.limits.toml`, a locked copy that is never edited here. Only a run whose last line reads SIGNOFF PASS is signed off. While items stand in `signoff/pending` the verdict is SIGNOFF OPEN.

Two commands cover normal use:

| command | what it does |
|---|---|
| `make dc8` | builds the netlists and converts the eight DC inputs at tt_1v80_27c |
| `make check` | builds everything from source, runs the Python tests, `signoff run signoff/cdac_array.toml` and `signoff run signoff/weilo.toml` whole, and prints `signoff/pending` |

`make check` is the test command that CI (`.ci/run`) calls. From a fresh clone with an empty HOME it took 18.5 minutes on 8 cores, most of it the three dc8 transients of section 5, which run side by side.

## 5. Run time of the top-level transient

The dc8 transient simulates the whole macro for 46 us on one thread: 1,242 MOSFETs of synthesised logic and 1,115 analog MOSFETs, 1,040 of them in the 80 DAC driver units. It took 18.4 minutes at tt_1v80_27c and 19.3 minutes at ss_1v71_0c (`sim dc8`, elapsed time on one core while other runs shared the machine). The dc8 and power benches therefore carry a time limit of 60 minutes.

## 6. Drawn capacitor array

The cell cdac_array holds the capacitors of one DAC side and nothing else. Its extraction is meant to load both sides. `layout/array_plan.py` sizes the pieces and writes the placement table `layout/cdac_array.place` and the schematic `cells/cdac_array.sch`, and `make layout` draws the cell from the table with `layout/cdac_array.tcl` in Magic (build/layout/cdac_array.gds). The gain units are set by one constant, GAIN_UNIT_CU in `layout/array_plan.py` (1.588 Cu at tt). When it is changed the script is run again, and the fillers of the 256 Cu and 128 Cu capacitors take up the difference.

![cdac_array](doc/cdac_array.png)

The picture is build/layout/cdac_array.gds as KLayout draws it with the kit's layer properties.

The 520 active pieces sit on a 23 x 23 grid of 7.5 um pitch inside one ring of dummy units, whose plates are both on vss. The pieces of each capacitor are listed in the table below, with their worth at tt from the kit model's area and perimeter terms.

| net | pieces (capm side) | worth at tt |
|---|---|---|
| b8 | 254 units of 5 um, one filler of 1.925 um | 254.162 Cu |
| b7 | 126 units of 5 um, one filler of 1.925 um | 126.162 Cu |
| g8, g7 | two pieces of 4.44 um each | 1.589 Cu each |
| t8_2, t8_1, t8_0 and t7_2, t7_1, t7_0 | one piece each of 2.42, 1.67 and 1.14 um | 0.249, 0.125 and 0.063 Cu |
| b6 to b0 | 64, 32, 16, 8, 4, 2 and 1 units | binary |
| bt | one unit | 1 Cu |

At trim code 100, b8, g8 and t8_2 add up to 256.0001 Cu, and b7, g7 and t7_2 to 128.0001 Cu. Every capacitor of 4 Cu or more is placed in pairs that are point-symmetric about the centre, and b8 and b7 are interleaved over the whole grid. The single pieces, the gain units, b1 and b2 sit around the centre. Nine spare slots hold dummies: one faces bt across the centre, and eight end the two outer columns on each side.

Each bottom plate is a met3 square that fills its slot but for a 0.4 um slit, with the capm in its right part. A via2 to the left of the capm lands on the met2 track of the plate's net, which runs under the row to a met3 bus at the left edge. Each bus carries its port's label. The plates shield the tracks from the top plate. The top plate is reached by a 0.6 um met4 strap over the right edge of every active column, which spans that column's active pieces alone. The straps rise to met5 at their upper ends, cross the dummies on met5 and meet in a met5 bar, and `top` is labelled on a met4 pad under that bar.

The array's sign-off (`signoff run signoff/cdac_array.toml`) ends in SIGNOFF PASS: DRC clean in the kit's KLayout deck and in Magic's full rules, LVS matched with 20 devices and 20 ports, and the planted fault caught. Its figures are given below. The mismatch row draws 30 fixed-seed samples at each corner.

| figure | limit | tt_1v80_27c | ss_1v71_0c | ff_1v89_70c |
|---|---|---|---|---|
| array.dnl_lsb, rows array_dnl and array_dnl_margin | at most 0.5 LSB, own row 0.2 LSB | 0.035 | 0.055 | 0.029 |
| array.dnl_lsb with mismatch, own row array_dnl_mismatch (mean + 3 sigma, 30 samples) | at most 0.5 LSB | 0.075 | 0.086 | 0.082 |
| array.lsb_ff, one Cu with its wiring | none | 54.35 | 62.66 | 46.78 |
| array.top_ground_ff, top plate to ground | none | 76.3 | 76.3 | 76.3 |
| array.b8_over_b0 | none (254.16 from the sizes) | 254.157 | 254.166 | 254.147 |
| cdac_array.area_um2 | none | 39,964 (211.5 x 189.0 um) | | |

The extracted netlist holds 625 kit MIM instances (105 of them dummies shorted to vss), 210 coupling capacitors and no inner node, and `signoff extract` writes it in about 2 s. On the schematic the array bench reads b8_over_b0 = 254.162 at tt, equal to the instance sizes, so the 0.1 % shortfall of dac_gain.c256_over_c1 lies in that bench's measurement and not in the capacitors.

## 7. Files

The sources are arranged as follows.

| folder | contents |
|---|---|
| cells/ | xschem schematics of the six leaf cells |
| netlist/ | hand-written SPICE above the leaves: cdac, comparator, weilo_adc |
| layout/ | sizing and placement script of the capacitor array, its placement table and the Magic script |
| rtl/ | sar_logic.sv |
| flow/ | Yosys synthesis script |
| benches/ | ngspice testbenches, and the script that types out the bit sources of dac_gain |
| python/weilo/ | ACM sizing, measurements, converter of the synthesised netlist to SPICE |
| tests/ | Python tests, the logic testbench, planted faults |
| signoff/ | locked limits, the sign-off configuration, the open items |
| doc/ | design review and design notes |

The preamplifier is sized by `python3 -m weilo.acm`, which fits n and mobility of nfet_01v8 from ngspice sweeps at tt, fits the Early voltage as an affine function of L over 0.35, 0.5 and 0.7 um and reads it at the pair's length, and derives the pair's W and L at i_f = 8 ("A graphical tool for the design of MOS transistors in analog circuits", sections 2.4 and 2.5).

## 8. Open items

This release is not signed off. `signoff run` ends in SIGNOFF OPEN, and `signoff/pending` lists every open item with its reason. The figures above are from schematics with estimated wire loads. The rows dc_corners and comparator_noise are met there, but they hold only once the drawn array's extracted netlist loads both sides of dc8, cmp_noise and dac_gain. The model, the trim procedure, the mismatch runs of the benches other than cmp_offset, the logic's reset test and OpenROAD flow, the drawn array and the datasheet are not built yet.

The preamplifier contributes 0.29 to 0.36 mV rms of the comparator noise (sim cmp_noise at each corner), above its 0.2 mV budget but inside the limit. The latch adds 0.08 to 0.10 mV referred to the input. The effective fixed top-plate capacitance, about 170 fF a side with the switch's charge injection (the first dac_gain run at tt_1v80_27c, schematic), is above its 150 fF budget and is cancelled by larger gain units. Both are described in `doc/design_notes.rst`.

The comparator's input-referred offset with mismatch is 2.4 mV on average with a sigma of 8.5 mV (about 3.6 LSB) over 30 fixed seeds, and ranges from -15.3 to +21.1 mV, at each of tt_1v80_27c, ss_1v71_0c and ff_1v89_70c (sim cmp_offset with --samples 30). It is the DC offset of the preamplifier together with the latch's input pair referred through the preamplifier gain. It shifts every code alike, and no limit bounds it.
