* ==============================================================================
* switch.sp    Sample switch on-resistance and hold droop
* ==============================================================================
* Every switch starts in hold for 1 us, so that its boot capacitor is charged
* before it first closes, as after a reset.

* ------------------------------------------------------------------------------
* On-resistance: 10 uA through a closed switch, input ramped 0.5 to 1.7 V
* ------------------------------------------------------------------------------
* A bootstrapped switch has no DC on-state, so the input is ramped over 2 us
* while the switch is on and only the ramp is stored.
vron    ron_src  0  pwl(0 0.45 1.1u 0.45 1.2u 0.5 3.2u 1.72)
rron    ron_src  ron_in  1k
vsamp1  samp_src1  0  pwl(0 0 1u 0 1.001u {vdd})
rsamp1  samp_src1  samp_ron  500
xron    ron_in  ron_out  samp_ron  vdd 0  sample_switch
vsense  ron_out  ron_load  0
iload   ron_load  0  10u

* ------------------------------------------------------------------------------
* Hold: sample 1.10 V, open, then raise the input to 1.70 V
* ------------------------------------------------------------------------------
* The held plate carries the 512 Cu of one array.
vhold   hold_src  0  pwl(0 1.10 2.05u 1.10 2.15u 1.70)
rhold   hold_src  hold_in  1k
vsamp2  samp_src  0  pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0)
rsamp2  samp_src  samp_hold  500
xhold   hold_in  top_hold  samp_hold  vdd 0  sample_switch
xplate  top_hold  0  sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=512 m=512

* ------------------------------------------------------------------------------
* Hold high: sample 1.70 V, then hold a whole conversion
* ------------------------------------------------------------------------------
* One plate sees its input fall to 0.50 V, the other sees it stay at 1.70 V, so
* the post script can take the worse of the two ends of the input range.
vhigh1  high1_src  0  pwl(0 1.70 2.05u 1.70 2.15u 0.50)
rhigh1  high1_src  high1_in  1k
vhigh2  high2_src  0  dc 1.70
rhigh2  high2_src  high2_in  1k
rsamp3  samp_src  samp_high1  500
rsamp4  samp_src  samp_high2  500
xhigh1  high1_in  top_high1  samp_high1  vdd 0  sample_switch
xhigh2  high2_in  top_high2  samp_high2  vdd 0  sample_switch
xplate1 top_high1  0  sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=512 m=512
xplate2 top_high2  0  sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=512 m=512

* reference level for the LSB, loaded so that it has a DC path
vrefs   vrs  0  {vref}
rrefs   vrs  0  100k

vdd     vdd  0  {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 1n 3.2u 1.2u
wrdata switch_ron.txt v(ron_in) v(ron_out) i(vsense)

tran 0.5n 6.3u
wrdata switch_hold.txt v(samp_hold) v(top_hold) v(vrs)
wrdata switch_high.txt v(samp_high1) v(top_high1) v(top_high2) v(vrs)
.endc
.end
