* ==============================================================================
* power.sp    Supply, reference and clock power at 200 kS/s
* ==============================================================================
.include $ROOT/netlist/cdac.spice
.include $ROOT/netlist/comparator.spice
.include $ROOT/build/netlist/sar_logic.spice
.include $ROOT/netlist/weilo_adc.spice

* ------------------------------------------------------------------------------
* Timing and input
* ------------------------------------------------------------------------------
.param tclk  = {1/2.4e6}
* e0 is the rising edge that ends cycle 0 of the first conversion after
* reset, the second edge after rst_n is released
.param e0    = {3.5*tclk}
.param lsb   = {2*vref/1024}
.param vcm   = 1.10
.param vd    = {(341-511.5)*lsb}
* three whole conversions after the first, and 10 ns of the next
.param tto   = {e0+47*tclk}

* ------------------------------------------------------------------------------
* Sources through their impedances
* ------------------------------------------------------------------------------
vdd   vdd  0  {vdd}
vrefs vrs  0  {vref}
rref  vrs  vref  50
vclk  cks  0  pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk  cks  clk   50
vrst  rss  0  pwl(0 0 1u 0 {1u+1n} {vdd})
rrst  rss  rst_n 50
vsp   sgp  0  {vcm+vd/2}
vsn   sgn  0  {vcm-vd/2}
rsp   sgp  vinp 1k
rsn   sgn  vinn 1k

* ------------------------------------------------------------------------------
* Macro, mid-scale trim codes, 10 fF on each output
* ------------------------------------------------------------------------------
xadc vinp vinn vref clk rst_n vdd 0 0 vdd 0 0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid vdd 0  weilo_adc
cd9 d9 0 10f
cd8 d8 0 10f
cd7 d7 0 10f
cd6 d6 0 10f
cd5 d5 0 10f
cd4 d4 0 10f
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f
cva valid 0 10f

.save v(vdd) i(vdd) v(vrs) i(vrefs) v(cks) i(vclk) v(valid)
+ v(xadc.top_p) v(xadc.top_n) v(xadc.samp) v(xadc.cmp_clk)

.tran 1n {tto+10n} 0 10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU and device bypass halve the run time. They stay out of the shared
* spice options because KLU breaks .noise.
option klu
option bypass=1
run
wrdata power.txt v(vdd) i(vdd) v(vrs) i(vrefs) v(cks) i(vclk) v(xadc.top_p) v(xadc.top_n) v(xadc.samp) v(xadc.cmp_clk) v(valid)
.endc
.end
