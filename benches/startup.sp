* ==============================================================================
* startup.sp    Bias start-up after supply ramps and a dead start
* ==============================================================================
.include $ROOT/netlist/comparator.spice

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------
* ramp = 1 ramps the supply from 0 V over tramp, ramp = 0 holds it at vdd.
* hold = 1 keeps the beta multiplier dead until trelease.
.param ramp     = 0
.param tramp    = 1u
.param hold     = 0
.param trelease = 2u

* ------------------------------------------------------------------------------
* Supply, dead-start device and latch clock
* ------------------------------------------------------------------------------
vsup  sup   0  pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
rsup  sup   vdd  1
* 0 V ammeter: the preamplifier's loads carry exactly the tail current
vtail vdd   vdd_pre  0

* a PMOS pulls the bias PMOS gates to the supply while its gate is low
vkill ks    0  pwl(0 {vdd*(1-hold)} {trelease} {vdd*(1-hold)} {trelease+20n} {vdd})
rkill ks    kill  1k
xkill vbp   kill  vdd  vdd  sky130_fd_pr__pfet_01v8  W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* latch held in reset, so the preamplifier sees its load
vclk  cks   0  0
rclk  cks   clk  50

* ------------------------------------------------------------------------------
* Comparator at the input common mode through its source impedances
* ------------------------------------------------------------------------------
vcm   cm    0  1.10
rinp  cm    inp  1k
rinn  cm    inn  1k
xcmp  inp inn clk dec vbp vdd vdd_pre 0  comparator_core
cdec  dec   0  5f

.save v(sup) v(kill) i(vtail)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point, carried to the post by a flat transient that starts from it
tran 10n 200n
wrdata startup_op.txt v(sup) v(kill) i(vtail)

* supply ramp of 1 us
alterparam ramp = 1
alterparam tramp = 1u
reset
tran 10n 31u 0 20n
wrdata startup_ramp1.txt v(sup) v(kill) i(vtail)

* supply ramp of 100 us
alterparam tramp = 100u
reset
tran 10n 130u 0 100n
wrdata startup_ramp100.txt v(sup) v(kill) i(vtail)

* dead start with the supply up, released at trelease
alterparam ramp = 0
alterparam tramp = 1u
alterparam hold = 1
reset
tran 10n 32u 0 20n
wrdata startup_dead.txt v(sup) v(kill) i(vtail)
.endc
.end
