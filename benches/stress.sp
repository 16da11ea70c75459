* ==============================================================================
* stress.sp    Device voltages over two full-scale conversions
* ==============================================================================
.include $ROOT/netlist/cdac.spice
.include $ROOT/netlist/comparator.spice
.include $ROOT/build/netlist/sar_logic.spice
.include $ROOT/netlist/weilo_adc.spice

* ------------------------------------------------------------------------------
* Timing and inputs
* ------------------------------------------------------------------------------
* The first conversion after reset sits at -512 LSB so that the judged ones
* start with the full-scale step to +511 and back.
.param tclk  = {1/2.4e6}
* e0 is the rising edge that ends cycle 0 of the first conversion after
* reset, the second edge after rst_n is released
.param e0    = {3.5*tclk}
.param tedge = 5n
.param lsb   = {2*vref/1024}
.param vcm   = 1.10
.param vd0   = {-512*lsb}
.param vd1   = {511*lsb}
.param vd2   = {-512*lsb}
.param ts1   = {e0+11*tclk}
.param ts2   = {e0+23*tclk}
.param tsave = {e0+10*tclk}
.param tstop = {e0+36*tclk+100n}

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

vsp   sgp  0  pwl(0 {vcm+vd0/2} {ts1} {vcm+vd0/2} {ts1+tedge} {vcm+vd1/2}
+ {ts2} {vcm+vd1/2} {ts2+tedge} {vcm+vd2/2})
vsn   sgn  0  pwl(0 {vcm-vd0/2} {ts1} {vcm-vd0/2} {ts1+tedge} {vcm-vd1/2}
+ {ts2} {vcm-vd1/2} {ts2+tedge} {vcm-vd2/2})
rsp   sgp  vinp 1k
rsn   sgn  vinn 1k

* ------------------------------------------------------------------------------
* Trim pins, mid-scale codes
* ------------------------------------------------------------------------------
.param trim_msb  = 4
.param trim_msb1 = 4
vtp2  trim_msb_2   0  {vdd*floor(trim_msb/4)}
vtp1  trim_msb_1   0  {vdd*(floor(trim_msb/2) - 2*floor(trim_msb/4))}
vtp0  trim_msb_0   0  {vdd*(trim_msb - 2*floor(trim_msb/2))}
vtq2  trim_msb1_2  0  {vdd*floor(trim_msb1/4)}
vtq1  trim_msb1_1  0  {vdd*(floor(trim_msb1/2) - 2*floor(trim_msb1/4))}
vtq0  trim_msb1_0  0  {vdd*(trim_msb1 - 2*floor(trim_msb1/2))}

* ------------------------------------------------------------------------------
* Macro, 10 fF on each output
* ------------------------------------------------------------------------------
xadc vinp vinn vref clk rst_n trim_msb_2 trim_msb_1 trim_msb_0
+ trim_msb1_2 trim_msb1_1 trim_msb1_0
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

* ------------------------------------------------------------------------------
* Saved nets
* ------------------------------------------------------------------------------
* Every terminal net of the analog cells' MOSFETs and samp, typed out by make
* from the netlists, and the outputs, which must read within 2 LSB of 1023 and
* 0 in the judged conversions. The standard cells of sar_logic are left out, because
* the kit characterises them only up to a 1.95 V supply and their own edges
* overshoot as far as the bench's peak limits allow.
.include $ROOT/build/stress/stress_save.spice
.save v(valid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)

* Nothing is stored before tsave, late in the first conversion, to keep the
* raw file small.
.tran 1n {tstop} {tsave} 10n

.control
set num_threads=1
set filetype=binary
* KLU stays out of the shared [spice] options, because it breaks .noise.
option klu
option bypass=1
run
write stress.raw
.endc
.end
