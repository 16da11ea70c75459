* ==============================================================================
* cmp_offset.sp    Comparator input-referred offset from a DC sweep
* ==============================================================================
.include $ROOT/netlist/comparator.spice

.param vcm = 1.10

* ------------------------------------------------------------------------------
* Supply and differential input through the source impedances
* ------------------------------------------------------------------------------
vdd    vdd  0  {vdd}
vcm    cm   0  {vcm}
vdiff  dm   0  0
esp    sgp  cm  dm 0  0.5
esn    sgn  cm  dm 0  -0.5
rsp    sgp  vinp 1k
rsn    sgn  vinn 1k

* ------------------------------------------------------------------------------
* Comparator with its latch clock high
* ------------------------------------------------------------------------------
vclk   sclk  0  {vdd}
rclk   sclk  clka 50
xcbuf  clka 0 0 vdd vdd clk  sky130_fd_sc_hd__buf_2
xcmp   vinp vinn clk dec vdd 0  comparator
cdec   dec  0  5f

* ------------------------------------------------------------------------------
* Hold of the latch's integration phase
* ------------------------------------------------------------------------------
* The sources are joined to the latch's inner nets xp and xn by their
* hierarchical names, which ngspice merges with the subcircuit's own nodes.
* They hold the pair's drains at the supply, where integration starts, so that
* the latch's input pair and tail take part in the sweep. The regenerative
* devices are off in this state and their mismatch is not seen.
vhxp   hxp  0  {vdd}
vhxn   hxn  0  {vdd}
vsxp   hxp  xcmp.xcore.xlatch.xp  0
vsxn   hxn  xcmp.xcore.xlatch.xn  0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 1 mV steps over +-80 mV, about nine sigma of the pair's mismatch. Each step
* takes ngspice's gmin stepping, so the sweep is kept coarse, and the crossing
* is interpolated within a step.
dc vdiff -80m 80m 1m
let preamp_out = v(xcmp.xcore.outp) - v(xcmp.xcore.outn)
let latch_out  = i(vsxp) - i(vsxn)
wrdata cmp_offset.txt preamp_out latch_out
.endc
.end
