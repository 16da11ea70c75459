* ==============================================================================
* array.sp    Capacitances and DNL of one side's capacitor array
* ==============================================================================

* ------------------------------------------------------------------------------
* Method
* ------------------------------------------------------------------------------
* Every bottom plate sits on vref through its own source and the top plate on a
* 0 V source. One AC run a plate drives that plate with 1 V at 1 MHz and holds
* the rest at AC ground, so the top source's current gives the plate's
* capacitance to the top, C = Im(i)/(2 pi f). A last run drives the top plate
* itself, and its capacitance to ground is the total less the bottom plates'.
*
* At the mid trim codes the binary weights are
*   W8 = C(b8) + C(g8) + C(t8_2),  W7 = C(b7) + C(g7) + C(t7_2),
*   Wk = C(bk) for k = 6 to 0,     Wt = C(bt),
* and LSB = (W8 + ... + W0 + Wt)/512, one side's 1 Cu. The step at the major
* transition to code 2^k is Wk less the lower weights and the termination,
*   DNL_k = (Wk - W(k-1) - ... - W0 - Wt)/LSB,  k = 0 to 8,
* and dnl_lsb is the largest |DNL_k|, in LSB of one side, that is 1 Cu of
* this side's array. Trims 1 and 0 of both banks are off at these codes and
* appear only as their own capacitances.

* ------------------------------------------------------------------------------
* Array and bias
* ------------------------------------------------------------------------------
xarray top b8 b7 b6 b5 b4 b3 b2 b1 b0 bt t8_2 t8_1 t8_0 t7_2 t7_1 t7_0 g8 g7 vss  cdac_array

vtop   top   0  dc 0
vvss   vss   0  dc 0
vb8    b8    0  dc {vref} ac 0
vb7    b7    0  dc {vref} ac 0
vb6    b6    0  dc {vref} ac 0
vb5    b5    0  dc {vref} ac 0
vb4    b4    0  dc {vref} ac 0
vb3    b3    0  dc {vref} ac 0
vb2    b2    0  dc {vref} ac 0
vb1    b1    0  dc {vref} ac 0
vb0    b0    0  dc {vref} ac 0
vbt    bt    0  dc {vref} ac 0
vt8_2  t8_2  0  dc {vref} ac 0
vt8_1  t8_1  0  dc {vref} ac 0
vt8_0  t8_0  0  dc {vref} ac 0
vt7_2  t7_2  0  dc {vref} ac 0
vt7_1  t7_1  0  dc {vref} ac 0
vt7_0  t7_0  0  dc {vref} ac 0
vg8    g8    0  dc {vref} ac 0
vg7    g7    0  dc {vref} ac 0

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Each bottom plate to the top plate
* ------------------------------------------------------------------------------
alter @vb8[acmag] = 1
ac lin 1 1e6 1e6
let c_b8_ff = imag(i(vtop))/(2*pi*1e6)*1e15

alter @vb8[acmag] = 0
alter @vb7[acmag] = 1
ac lin 1 1e6 1e6
let c_b7_ff = imag(i(vtop))/(2*pi*1e6)*1e15

alter @vb7[acmag] = 0
alter @vb6[acmag] = 1
ac lin 1 1e6 1e6
let c_b6_ff = imag(i(vtop))/(2*pi*1e6)*1e15

alter @vb6[acmag] = 0
alter @vb5[acmag] = 1
ac lin 1 1e6 1e6
let c_b5_ff = imag(i(vtop))/(2*pi*1e6)*1e15

alter @vb5[acmag] = 0
alter @vb4[acmag] = 1
ac lin 1 1e6 1e6
let c_b4_ff = imag(i(vtop))/(2*pi*1e6)*1e15

alter @vb4[acmag] = 0
alter @vb3[acmag] = 1
ac lin 1 1e6 1e6
let c_b3_ff = imag(i(vtop))/(2*pi*1e6)*1e15

alter @vb3[acmag] = 0
alter @vb2[acmag] = 1
ac lin 1 1e6 1e6
let c_b2_ff = imag(i(vtop))/(2*pi*1e6)*1e15

alter @vb2[acmag] = 0
alter @vb1[acmag] = 1
ac lin 1 1e6 1e6
let c_b1_ff = imag(i(vtop))/(2*pi*1e6)*1e15

alter @vb1[acmag] = 0
alter @vb0[acmag] = 1
ac lin 1 1e6 1e6
let c_b0_ff = imag(i(vtop))/(2*pi*1e6)*1e15

alter @vb0[acmag] = 0
alter @vbt[acmag] = 1
ac lin 1 1e6 1e6
let c_bt_ff = imag(i(vtop))/(2*pi*1e6)*1e15

alter @vbt[acmag] = 0
alter @vt8_2[acmag] = 1
ac lin 1 1e6 1e6
let c_t8_2_ff = imag(i(vtop))/(2*pi*1e6)*1e15

alter @vt8_2[acmag] = 0
alter @vt8_1[acmag] = 1
ac lin 1 1e6 1e6
let c_t8_1_ff = imag(i(vtop))/(2*pi*1e6)*1e15

alter @vt8_1[acmag] = 0
alter @vt8_0[acmag] = 1
ac lin 1 1e6 1e6
let c_t8_0_ff = imag(i(vtop))/(2*pi*1e6)*1e15

alter @vt8_0[acmag] = 0
alter @vt7_2[acmag] = 1
ac lin 1 1e6 1e6
let c_t7_2_ff = imag(i(vtop))/(2*pi*1e6)*1e15

alter @vt7_2[acmag] = 0
alter @vt7_1[acmag] = 1
ac lin 1 1e6 1e6
let c_t7_1_ff = imag(i(vtop))/(2*pi*1e6)*1e15

alter @vt7_1[acmag] = 0
alter @vt7_0[acmag] = 1
ac lin 1 1e6 1e6
let c_t7_0_ff = imag(i(vtop))/(2*pi*1e6)*1e15

alter @vt7_0[acmag] = 0
alter @vg8[acmag] = 1
ac lin 1 1e6 1e6
let c_g8_ff = imag(i(vtop))/(2*pi*1e6)*1e15

alter @vg8[acmag] = 0
alter @vg7[acmag] = 1
ac lin 1 1e6 1e6
let c_g7_ff = imag(i(vtop))/(2*pi*1e6)*1e15

* ------------------------------------------------------------------------------
* Top plate to ground
* ------------------------------------------------------------------------------
alter @vg7[acmag] = 0
alter @vtop[acmag] = 1
ac lin 1 1e6 1e6
let c_total_ff = -imag(i(vtop))/(2*pi*1e6)*1e15

* Each plate's figure is read back from its own plot, ac1 to ac18 in the order
* above, so no other analysis may run before them.
let c_b8_ff = ac1.c_b8_ff
let c_b7_ff = ac2.c_b7_ff
let c_b6_ff = ac3.c_b6_ff
let c_b5_ff = ac4.c_b5_ff
let c_b4_ff = ac5.c_b4_ff
let c_b3_ff = ac6.c_b3_ff
let c_b2_ff = ac7.c_b2_ff
let c_b1_ff = ac8.c_b1_ff
let c_b0_ff = ac9.c_b0_ff
let c_bt_ff = ac10.c_bt_ff
let c_t8_2_ff = ac11.c_t8_2_ff
let c_t8_1_ff = ac12.c_t8_1_ff
let c_t8_0_ff = ac13.c_t8_0_ff
let c_t7_2_ff = ac14.c_t7_2_ff
let c_t7_1_ff = ac15.c_t7_1_ff
let c_t7_0_ff = ac16.c_t7_0_ff
let c_g8_ff = ac17.c_g8_ff
let c_g7_ff = ac18.c_g7_ff
let c_bottom_ff = c_b8_ff + c_b7_ff + c_b6_ff + c_b5_ff + c_b4_ff + c_b3_ff
let c_bottom_ff = c_bottom_ff + c_b2_ff + c_b1_ff + c_b0_ff + c_bt_ff + c_t8_2_ff + c_t8_1_ff
let c_bottom_ff = c_bottom_ff + c_t8_0_ff + c_t7_2_ff + c_t7_1_ff + c_t7_0_ff + c_g8_ff + c_g7_ff
let top_ground_ff = c_total_ff - c_bottom_ff

* ------------------------------------------------------------------------------
* Weights at the mid trim codes and DNL
* ------------------------------------------------------------------------------
let w8 = c_b8_ff + c_g8_ff + c_t8_2_ff
let w7 = c_b7_ff + c_g7_ff + c_t7_2_ff
let lsb_ff = (w8 + w7 + c_b6_ff + c_b5_ff + c_b4_ff + c_b3_ff + c_b2_ff + c_b1_ff + c_b0_ff + c_bt_ff)/512
let lower = c_bt_ff
let dnl_b0 = (c_b0_ff - lower)/lsb_ff
let lower = lower + c_b0_ff
let dnl_b1 = (c_b1_ff - lower)/lsb_ff
let lower = lower + c_b1_ff
let dnl_b2 = (c_b2_ff - lower)/lsb_ff
let lower = lower + c_b2_ff
let dnl_b3 = (c_b3_ff - lower)/lsb_ff
let lower = lower + c_b3_ff
let dnl_b4 = (c_b4_ff - lower)/lsb_ff
let lower = lower + c_b4_ff
let dnl_b5 = (c_b5_ff - lower)/lsb_ff
let lower = lower + c_b5_ff
let dnl_b6 = (c_b6_ff - lower)/lsb_ff
let lower = lower + c_b6_ff
let dnl_b7 = (w7 - lower)/lsb_ff
let lower = lower + w7
let dnl_b8 = (w8 - lower)/lsb_ff
let dnl_lsb = max(abs(dnl_b8), abs(dnl_b7))
let dnl_lsb = max(dnl_lsb, abs(dnl_b6))
let dnl_lsb = max(dnl_lsb, abs(dnl_b5))
let dnl_lsb = max(dnl_lsb, abs(dnl_b4))
let dnl_lsb = max(dnl_lsb, abs(dnl_b3))
let dnl_lsb = max(dnl_lsb, abs(dnl_b2))
let dnl_lsb = max(dnl_lsb, abs(dnl_b1))
let dnl_lsb = max(dnl_lsb, abs(dnl_b0))

* the 256 Cu capacitor's own plate and its whole weight against the unit
let b8_over_b0 = c_b8_ff/c_b0_ff
let w8_over_b0 = w8/c_b0_ff

print dnl_lsb
print dnl_b8
print dnl_b7
print dnl_b6
print dnl_b5
print dnl_b4
print dnl_b3
print dnl_b2
print dnl_b1
print dnl_b0
print lsb_ff
print c_b8_ff
print c_b7_ff
print c_b6_ff
print c_b5_ff
print c_b4_ff
print c_b3_ff
print c_b2_ff
print c_b1_ff
print c_b0_ff
print c_bt_ff
print c_t8_2_ff
print c_t8_1_ff
print c_t8_0_ff
print c_t7_2_ff
print c_t7_1_ff
print c_t7_0_ff
print c_g8_ff
print c_g7_ff
print top_ground_ff
print c_total_ff
print b8_over_b0
print w8_over_b0
.endc
.end
