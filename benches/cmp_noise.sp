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

* gain and output noise on one grid, from 1 kHz to 10 GHz, well past the
* load pole
set wr_singlescale
set wr_vecnames
ac dec 20 1e3 1e10
let gain_out = mag(v(xcmp.xcore.outp)-v(xcmp.xcore.outn))
let gain_in  = mag(v(top_p)-v(top_n))
wrdata cmp_noise_gain.txt gain_out gain_in

noise v(xcmp.xcore.outp,xcmp.xcore.outn) vsp dec 20 1e3 1e10
setplot noise1
wrdata cmp_noise.txt onoise_spectrum
.endc
.end
