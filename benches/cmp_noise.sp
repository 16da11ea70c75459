* ==============================================================================
* cmp_noise.sp    Comparator input-referred noise estimate
* ==============================================================================
.include $ROOT/netlist/cdac.spice
.include $ROOT/netlist/comparator.spice

.param vcm = 1.10

* ------------------------------------------------------------------------------
* Supplies and inputs at the common mode through their impedances
* ------------------------------------------------------------------------------
vdd    vdd  0  {vdd}
vrefs  vrs  0  {vref}
rref   vrs  vref 50
vsp    sgp  0  dc {vcm} ac 0.5
vsn    sgn  0  dc {vcm} ac 0.5 180
rsp    sgp  vinp 1k
rsn    sgn  vinn 1k

* ------------------------------------------------------------------------------
* Logic: sampling on, latch in reset, both from standard cells
* ------------------------------------------------------------------------------
vsamp  ssamp 0  {vdd}
rsamp  ssamp sampa 50
xsbuf  sampa 0 0 vdd vdd samp  sky130_fd_sc_hd__buf_2
vclk   sclk  0  0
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
cdec   dec  0  5f

.control
set num_threads=1

op
let vin_cm_mv = 500*(v(top_p)+v(top_n))
print vin_cm_mv

ac lin 1 1k 1k
let preamp_gain = abs(v(xcmp.xcore.outp)-v(xcmp.xcore.outn))/abs(v(top_p)-v(top_n))
print preamp_gain

* output noise from 1 kHz to 10 GHz, well past the load pole
noise v(xcmp.xcore.outp,xcmp.xcore.outn) vsp dec 20 1e3 1e10
setplot noise2
let preamp_mv = 1e3*onoise_total/ac1.preamp_gain

* The StrongARM's own noise is not simulated. It is taken as 1.0 mV rms at the
* latch input, about twice sqrt(kT/C) of its 10 fF integrating nodes referred
* through an integration gain near 1, and is divided by the preamplifier gain.
let latch_noise = 1.0e-3
let latch_mv = 1e3*latch_noise/ac1.preamp_gain
let noise_mv = sqrt(preamp_mv^2 + latch_mv^2)
print preamp_mv latch_mv noise_mv
echo "noise_mv is an estimate: .noise of the preamplifier plus an assumed latch noise"
.endc
.end
