* ==============================================================================
* cmp_speed.sp    Comparator decision time for a 1.2 mV sampled input
* ==============================================================================
.include $ROOT/netlist/cdac.spice
.include $ROOT/netlist/comparator.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Two short conversions: -1.2 mV is sampled and decided first, so dec starts
* low, then +1.2 mV is sampled and timed. Each samples for two clock periods and
* fires the latch half a period after the switches open, as the logic does.
.param tclk  = {1/2.4e6}
.param vd    = 1.2m
.param vcm   = 1.10
.param ts1   = {2*tclk}
.param tc1   = {2.5*tclk}
.param tr2   = {3*tclk}
.param ts2   = {5*tclk}
.param tc2   = {5.5*tclk}

* ------------------------------------------------------------------------------
* Supplies and inputs through their impedances
* ------------------------------------------------------------------------------
vdd    vdd  0  {vdd}
vrefs  vrs  0  {vref}
rref   vrs  vref 50
vsp    sgp  0  pwl(0 {vcm-vd/2} {tr2} {vcm-vd/2} {tr2+1n} {vcm+vd/2})
vsn    sgn  0  pwl(0 {vcm+vd/2} {tr2} {vcm+vd/2} {tr2+1n} {vcm-vd/2})
rsp    sgp  vinp 1k
rsn    sgn  vinn 1k

* ------------------------------------------------------------------------------
* Sampling phase and latch clock from standard cells, 1 ns edges
* ------------------------------------------------------------------------------
* The switches hold for the first 100 ns, so that their boot capacitors are
* charged before the first sample, as after a reset.
vsamp  ssamp 0  pwl(0 0 100n 0 101n {vdd} {ts1} {vdd} {ts1+1n} 0 {tr2} 0 {tr2+1n} {vdd}
+                   {ts2} {vdd} {ts2+1n} 0)
rsamp  ssamp sampa 50
xsbuf  sampa 0 0 vdd vdd samp  sky130_fd_sc_hd__buf_2
vclk   sclk  0  pwl(0 0 {tc1} 0 {tc1+1n} {vdd} {tr2} {vdd} {tr2+1n} 0
+                   {tc2} 0 {tc2+1n} {vdd})
rclk   sclk  clka 50
xcbuf  clka 0 0 vdd vdd clk  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Front end at the sampling code, trims at mid code
* ------------------------------------------------------------------------------
xswp   vinp top_p samp vdd 0  sample_switch
xswn   vinn top_n samp vdd 0  sample_switch
xdacp  top_p vinp samp vdd 0 0 0 0 0 0 0 0 0
+      vdd 0 0 0 0 0 vref vdd 0  cdac
xdacn  top_n vinn samp 0 vdd vdd vdd vdd vdd vdd vdd vdd 0
+      0 0 0 vdd 0 0 vref vdd 0  cdac
xcmp   top_p top_n clk dec vdd 0  comparator
* the register's D input and its wire
cdec   dec  0  5f

* temperature as a node voltage, for the saturation voltage below
btemp  tempc 0  v = temper
rtemp  tempc 0  1meg

.save v(vdd) v(clk) v(dec) v(top_p) v(top_n) v(tempc)
.save v(xcmp.xcore.xpre.tail) v(xcmp.xcore.xpre.mid)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 2.5u
wrdata cmp_speed.txt v(clk) v(dec)

* tail headroom just before the timed edge
* margin = min(V(tail) - V(mid), V(mid)) - VDSsat, the worse of the cascode
* and the tail device, where VDSsat = phi_t (sqrt(1 + i_f) + 3) is the ACM
* saturation voltage at their design level i_f = 1.
meas tran vtail find v(xcmp.xcore.xpre.tail) at=2.29u
meas tran vmid  find v(xcmp.xcore.xpre.mid) at=2.29u
meas tran tempr find v(tempc) at=2.29u
meas tran topp  find v(top_p) at=2.29u
meas tran topn  find v(top_n) at=2.29u
let phi_t = 8.617333e-5*(tempr + 273.15)
let vdsat = phi_t*(sqrt(2) + 3)
let tail_margin_mv = 1e3*(min(vtail - vmid, vmid) - vdsat)
let vin_cm_mv = 500*(topp + topn)
print tail_margin_mv vin_cm_mv
.endc
.end
