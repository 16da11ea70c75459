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
* Logic: sampling on, latch clock from standard cells
* ------------------------------------------------------------------------------
* The latch clock rests low for the preamplifier's analyses and rises once,
* with a 1 ns edge, in the transient that times the latch's integration.
vsamp  ssamp 0  {vdd}
rsamp  ssamp sampa 50
xsbuf  sampa 0 0 vdd vdd samp  sky130_fd_sc_hd__buf_2
vclk   sclk  0  dc 0 pwl(0 0 0.3n 0 1.3n {vdd})
rclk   sclk  clka 50
xcbuf  clka 0 0 vdd vdd clk  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Front end at the sampling code, trims at mid code
* ------------------------------------------------------------------------------
xswp   vinp top_p samp vdd 0  sample_switch
xswn   vinn top_n samp vdd 0  sample_switch

* The operating point cannot know the charge of the switches' boot
* capacitors, which only a hold phase puts there, and with mismatch it left
* some switches half open. These sources set each capacitor to 0.95 vdd
* through 1 Gohm, which is open at every frequency of the analyses.
vbtp   btp  xswp.base  {0.95*vdd}
vbtn   btn  xswn.base  {0.95*vdd}
rbtp   btp  xswp.boost 1e9  noisy=0
rbtn   btn  xswn.boost 1e9  noisy=0
xdacp  top_p vinp samp vdd 0 0 0 0 0 0 0 0 0
+      vdd 0 0 0 0 0 vref vdd 0  cdac
xdacn  top_n vinn samp 0 vdd vdd vdd vdd vdd vdd vdd vdd 0
+      0 0 0 vdd 0 0 vref vdd 0  cdac
xcmp   top_p top_n clk dec vdd 0  comparator
cdec   dec  0  5f

* ------------------------------------------------------------------------------
* Hold of the latch's integration phase
* ------------------------------------------------------------------------------
* The integrating phase has no DC operating point, because the pair's current
* only discharges the drain nodes. These sources are joined to the latch's
* inner nets xp and xn by their hierarchical names, which ngspice merges with
* the subcircuit's own nodes, and hold the pair's drains at the supply where
* the phase starts. The noiseless resistors are opened (1 Tohm) for every
* analysis except the held one.
vhxp   hxp  0  {vdd}
vhxn   hxn  0  {vdd}
rhxp   hxp  sxp  1e12  noisy=0
rhxn   hxn  sxn  1e12  noisy=0
vsxp   sxp  xcmp.xcore.xlatch.xp  0
vsxn   sxn  xcmp.xcore.xlatch.xn  0
* drain currents as voltages, 1 V/mA
hsxp   isp  0  vsxp  1k
hsxn   isn  0  vsxn  1k

* ------------------------------------------------------------------------------
* PMOS threshold of the latch's cross-coupled pair
* ------------------------------------------------------------------------------
* A replica of the latch's 1/0.15 PMOS at 0.1 uA W/L gives the threshold by the
* constant-current rule, and v(vtp) sits that far below the supply. Integration
* is taken to end when the outputs' common mode falls to v(vtp), where the PMOS
* pair turns on.
xvtp   vtp vtp vdd vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29
+      pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
ivtp   vtp  0  {0.1u/0.15}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Preamplifier, latch in reset
* ------------------------------------------------------------------------------
op
let vin_cm_mv = 500*(v(top_p)+v(top_n))
let vdd_v = v(vdd)
print vin_cm_mv

* gain and output noise on one grid, from 1 kHz to 10 GHz, well past the
* load pole
ac dec 20 1e3 1e10
let gain_out = mag(v(xcmp.xcore.outp)-v(xcmp.xcore.outn))
let gain_in  = mag(v(top_p)-v(top_n))
wrdata cmp_noise_gain.txt gain_out gain_in

noise v(xcmp.xcore.outp,xcmp.xcore.outn) vsp dec 20 1e3 1e10
setplot noise1
wrdata cmp_noise.txt onoise_spectrum

* ------------------------------------------------------------------------------
* Latch integration time, balanced input
* ------------------------------------------------------------------------------
tran 2p 2n
let out_cm = (v(xcmp.xcore.xlatch.ap)+v(xcmp.xcore.xlatch.an))/2
wrdata latch_tran.txt v(clk) v(vdd) out_cm v(vtp)

* ------------------------------------------------------------------------------
* Latch held in its integration phase, clock high
* ------------------------------------------------------------------------------
alter vclk dc = $&op1.vdd_v
alter rhxp = 1
alter rhxn = 1
op
let pair_ua = 5e5*(i(vsxp)+i(vsxn))
print pair_ua

ac dec 20 1e3 1e12
let latch_out = mag(v(isp)-v(isn))
let latch_in  = mag(v(xcmp.xcore.outp)-v(xcmp.xcore.outn))
wrdata latch_gain.txt latch_out latch_in

* Each device's density is kept, so that the post can sum the latch's own
* devices alone. The list follows the schematic's instance names, and a name
* that is missing stops the run.
noise v(isp,isn) vsp dec 20 1e3 1e12 1
setplot noise3
set nfets = ( xm0 xm1 xm2 xm3 xm4 xm12 xm14 xm16 xm18 xm19 xm20 xm22 xm24 xm25 xm26 )
set pfets = ( xm5 xm6 xm7 xm8 xm9 xm10 xm11 xm13 xm15 xm17 xm21 xm23 xm27 xm28 )
set nmodel = .msky130_fd_pr__nfet_01v8
set pmodel = .msky130_fd_pr__pfet_01v8
set columns = ( onoise_spectrum )
foreach device $nfets
  set columns = ( $columns onoise.m.xcmp.xcore.xlatch.$device$nmodel )
end
foreach device $pfets
  set columns = ( $columns onoise.m.xcmp.xcore.xlatch.$device$pmodel )
end
wrdata latch_noise.txt $columns
.endc
.end
