* ==============================================================================
* dac_gain.sp    Residual gain error of both DAC sides per trim code
* ==============================================================================
.include $ROOT/netlist/cdac.spice
.include $ROOT/netlist/comparator.spice

* ------------------------------------------------------------------------------
* Method
* ------------------------------------------------------------------------------
* Each trim code (000, 100, 111, 4249 ns apiece) samples three inputs in turn
* and moves the bits to a final state after each: vhi = +448.5 LSB to the state
* of code 960 (H), vlo = -447.5 LSB to that of code 64 (L), and 0 to H and then
* L. With vd = top_p - top_n held after each move,
*   v1 = a vhi - 449 b LSB,  v3 = a vlo + 447 b LSB,
*   v4 =      - 449 b LSB,   v5 =        447 b LSB,
* where a weighs the sampled input and b the DAC, and any offset cancels. The
* converter's code is 512 + vd a/(b LSB), so
*   gain_err = 1 - a/b = (v3 - v1)/(v5 - v4),
* positive when the input is compressed toward mid-scale. The zero input keeps
* both top plates inside the rails in H and L, which vhi in L would not.

.param lsb = {2*vref/1024}
.param vcm = 1.10
.param vhi = {448.5*lsb}
.param vlo = {-447.5*lsb}

* ------------------------------------------------------------------------------
* Supplies and inputs through their impedances
* ------------------------------------------------------------------------------
vdd    vdd  0  {vdd}
vrefs  vrs  0  {vref}
rref   vrs  vref 50

vsp    sgp  0  pwl(0 {vcm+vhi/2} 1283n {vcm+vhi/2} 1288n {vcm+vlo/2} 2566n {vcm+vlo/2}
+ 2571n {vcm} 4249n {vcm} 4254n {vcm+vhi/2} 5532n {vcm+vhi/2} 5537n {vcm+vlo/2}
+ 6815n {vcm+vlo/2} 6820n {vcm} 8498n {vcm} 8503n {vcm+vhi/2} 9781n {vcm+vhi/2}
+ 9786n {vcm+vlo/2} 11064n {vcm+vlo/2} 11069n {vcm})
vsn    sgn  0  pwl(0 {vcm-vhi/2} 1283n {vcm-vhi/2} 1288n {vcm-vlo/2} 2566n {vcm-vlo/2}
+ 2571n {vcm} 4249n {vcm} 4254n {vcm-vhi/2} 5532n {vcm-vhi/2} 5537n {vcm-vlo/2}
+ 6815n {vcm-vlo/2} 6820n {vcm} 8498n {vcm} 8503n {vcm-vhi/2} 9781n {vcm-vhi/2}
+ 9786n {vcm-vlo/2} 11064n {vcm-vlo/2} 11069n {vcm})
rsp    sgp  vinp 1k
rsn    sgn  vinn 1k

* ------------------------------------------------------------------------------
* Logic inputs, 1 ns edges through 500 Ohm
* ------------------------------------------------------------------------------
* The switches hold for the first 100 ns, so that their boot capacitors are
* charged before the first sample, as after a reset.
vsamp  ssamp 0 pwl(0 0 100n 0 101n {vdd} 833n {vdd} 834n 0 1283n 0 1284n {vdd} 2116n {vdd} 2117n 0
+ 2566n 0 2567n {vdd} 3399n {vdd} 3400n 0 4249n 0 4250n {vdd} 5082n {vdd} 5083n 0
+ 5532n 0 5533n {vdd} 6365n {vdd} 6366n 0 6815n 0 6816n {vdd} 7648n {vdd} 7649n 0
+ 8498n 0 8499n {vdd} 9331n {vdd} 9332n 0 9781n 0 9782n {vdd} 10614n {vdd} 10615n 0
+ 11064n 0 11065n {vdd} 11897n {vdd} 11898n 0 12747n 0 12748n {vdd})
rsamp  ssamp samp 500

* P side H = 0 0001 1111 and termination high, L = 1 1101 1111 and termination
* high; N side H = 1 1110 0000, L = 0 0010 0000. Trims follow the logic's gating
* (bit 8 or 7 of the same side AND the trim code), and the two low trim bits
* always move together. The sources from vp8 to vnr7l are generated: they are
* typed out by benches/dac_gain_stimulus.py.
vp8    sp8    0 pwl(0 {vdd} 883n {vdd} 884n 0 1233n 0 1234n {vdd} 3449n {vdd} 3450n 0 3799n 0
+ 3800n {vdd} 5132n {vdd} 5133n 0 5482n 0 5483n {vdd} 7698n {vdd} 7699n 0 8048n 0
+ 8049n {vdd} 9381n {vdd} 9382n 0 9731n 0 9732n {vdd} 11947n {vdd} 11948n 0 12297n 0
+ 12298n {vdd})
vp76   sp76   0 pwl(0 0 2166n 0 2167n {vdd} 2516n {vdd} 2517n 0 3799n 0 3800n {vdd} 4199n {vdd}
+ 4200n 0 6415n 0 6416n {vdd} 6765n {vdd} 6766n 0 8048n 0 8049n {vdd} 8448n {vdd}
+ 8449n 0 10664n 0 10665n {vdd} 11014n {vdd} 11015n 0 12297n 0 12298n {vdd} 12697n {vdd}
+ 12698n 0)
vp40   sp40   0 pwl(0 0 883n 0 884n {vdd} 1233n {vdd} 1234n 0 2166n 0 2167n {vdd} 2516n {vdd}
+ 2517n 0 3449n 0 3450n {vdd} 4199n {vdd} 4200n 0 5132n 0 5133n {vdd} 5482n {vdd}
+ 5483n 0 6415n 0 6416n {vdd} 6765n {vdd} 6766n 0 7698n 0 7699n {vdd} 8448n {vdd}
+ 8449n 0 9381n 0 9382n {vdd} 9731n {vdd} 9732n 0 10664n 0 10665n {vdd} 11014n {vdd}
+ 11015n 0 11947n 0 11948n {vdd} 12697n {vdd} 12698n 0)
vn8    sn8    0 pwl(0 0 883n 0 884n {vdd} 1233n {vdd} 1234n 0 3449n 0 3450n {vdd} 3799n {vdd}
+ 3800n 0 5132n 0 5133n {vdd} 5482n {vdd} 5483n 0 7698n 0 7699n {vdd} 8048n {vdd}
+ 8049n 0 9381n 0 9382n {vdd} 9731n {vdd} 9732n 0 11947n 0 11948n {vdd} 12297n {vdd}
+ 12298n 0)
vn76   sn76   0 pwl(0 {vdd} 2166n {vdd} 2167n 0 2516n 0 2517n {vdd} 3799n {vdd} 3800n 0 4199n 0
+ 4200n {vdd} 6415n {vdd} 6416n 0 6765n 0 6766n {vdd} 8048n {vdd} 8049n 0 8448n 0
+ 8449n {vdd} 10664n {vdd} 10665n 0 11014n 0 11015n {vdd} 12297n {vdd} 12298n 0 12697n 0
+ 12698n {vdd})
vn40   sn40   0 pwl(0 {vdd} 883n {vdd} 884n 0 1233n 0 1234n {vdd} 2166n {vdd} 2167n 0 2516n 0
+ 2517n {vdd} 3449n {vdd} 3450n 0 4199n 0 4200n {vdd} 5132n {vdd} 5133n 0 5482n 0
+ 5483n {vdd} 6415n {vdd} 6416n 0 6765n 0 6766n {vdd} 7698n {vdd} 7699n 0 8448n 0
+ 8449n {vdd} 9381n {vdd} 9382n 0 9731n 0 9732n {vdd} 10664n {vdd} 10665n 0 11014n 0
+ 11015n {vdd} 11947n {vdd} 11948n 0 12697n 0 12698n {vdd})
vpr8h  spr8h  0 pwl(0 0 4249n 0 4250n {vdd} 5132n {vdd} 5133n 0 5482n 0 5483n {vdd} 7698n {vdd}
+ 7699n 0 8048n 0 8049n {vdd} 9381n {vdd} 9382n 0 9731n 0 9732n {vdd} 11947n {vdd}
+ 11948n 0 12297n 0 12298n {vdd})
vpr8l  spr8l  0 pwl(0 0 8498n 0 8499n {vdd} 9381n {vdd} 9382n 0 9731n 0 9732n {vdd} 11947n {vdd}
+ 11948n 0 12297n 0 12298n {vdd})
vpr7h  spr7h  0 pwl(0 0 6415n 0 6416n {vdd} 6765n {vdd} 6766n 0 8048n 0 8049n {vdd} 8448n {vdd}
+ 8449n 0 10664n 0 10665n {vdd} 11014n {vdd} 11015n 0 12297n 0 12298n {vdd} 12697n {vdd}
+ 12698n 0)
vpr7l  spr7l  0 pwl(0 0 10664n 0 10665n {vdd} 11014n {vdd} 11015n 0 12297n 0 12298n {vdd} 12697n {vdd}
+ 12698n 0)
vnr8h  snr8h  0 pwl(0 0 5132n 0 5133n {vdd} 5482n {vdd} 5483n 0 7698n 0 7699n {vdd} 8048n {vdd}
+ 8049n 0 9381n 0 9382n {vdd} 9731n {vdd} 9732n 0 11947n 0 11948n {vdd} 12297n {vdd}
+ 12298n 0)
vnr8l  snr8l  0 pwl(0 0 9381n 0 9382n {vdd} 9731n {vdd} 9732n 0 11947n 0 11948n {vdd} 12297n {vdd}
+ 12298n 0)
vnr7h  snr7h  0 pwl(0 0 4249n 0 4250n {vdd} 6415n {vdd} 6416n 0 6765n 0 6766n {vdd} 8048n {vdd}
+ 8049n 0 8448n 0 8449n {vdd} 10664n {vdd} 10665n 0 11014n 0 11015n {vdd} 12297n {vdd}
+ 12298n 0 12697n 0 12698n {vdd})
vnr7l  snr7l  0 pwl(0 0 8498n 0 8499n {vdd} 10664n {vdd} 10665n 0 11014n 0 11015n {vdd} 12297n {vdd}
+ 12298n 0 12697n 0 12698n {vdd})

rp8   sp8   dp8   500
rp7   sp76  dp7   500
rp6   sp76  dp6   500
rp5   vss0  dp5   500
rp4   sp40  dp4   500
rp3   sp40  dp3   500
rp2   sp40  dp2   500
rp1   sp40  dp1   500
rp0   sp40  dp0   500
rpt   sp40  dpt   500
rn8   sn8   dn8   500
rn7   sn76  dn7   500
rn6   sn76  dn6   500
rn5   vdd   dn5   500
rn4   sn40  dn4   500
rn3   sn40  dn3   500
rn2   sn40  dn2   500
rn1   sn40  dn1   500
rn0   sn40  dn0   500
rnt   vss0  dnt   500
rp82  spr8h tp8_2 500
rp81  spr8l tp8_1 500
rp80  spr8l tp8_0 500
rp72  spr7h tp7_2 500
rp71  spr7l tp7_1 500
rp70  spr7l tp7_0 500
rn82  snr8h tn8_2 500
rn81  snr8l tn8_1 500
rn80  snr8l tn8_0 500
rn72  snr7h tn7_2 500
rn71  snr7l tn7_1 500
rn70  snr7l tn7_0 500
vss0  vss0  0  0

* ------------------------------------------------------------------------------
* Sample switches and both DAC sides
* ------------------------------------------------------------------------------
xswp  vinp top_p samp vdd 0  sample_switch
xswn  vinn top_n samp vdd 0  sample_switch
xdacp top_p vinp samp dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dpt
+ tp8_2 tp8_1 tp8_0 tp7_2 tp7_1 tp7_0 vref vdd 0  cdac
xdacn top_n vinn samp dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dnt
+ tn8_2 tn8_1 tn8_0 tn7_2 tn7_1 tn7_0 vref vdd 0  cdac

* ------------------------------------------------------------------------------
* Top-plate load
* ------------------------------------------------------------------------------
* the comparator with its latch held in reset loads each top plate
xcmp  top_p top_n vss0 dec vdd 0  comparator

* ------------------------------------------------------------------------------
* Capacitance check on a spare array
* ------------------------------------------------------------------------------
* The top plate sits on a 0 V source, and an AC run drives the 256 Cu bottom
* plate, the 1 Cu bottom plate and all other switching plates (trim code 100)
* in turn. A charge integral over a step in the long transient read the 1 Cu
* plate up to 1.2 % high from its time points, so AC is used instead.
vck8  ck8  0  dc 0 ac 0
vck0  ck0  0  dc 0 ac 0
vckr  ckr  0  dc 0 ac 0
vtop  cktop 0  0
xcheck cktop ck8 ckr ckr ckr ckr ckr ckr ckr ck0 ckr
+ ckr vss0 vss0 ckr vss0 vss0 ckr ckr 0  cdac_array

.save v(top_p) v(top_n) v(vrs) i(vtop)

.control
set num_threads=1
tran 0.2n 12800n 0 2n

* held differential top-plate voltage per trim code
let vd = v(top_p) - v(top_n)
meas tran v1_000 avg vd from=1183n to=1233n
meas tran v3_000 avg vd from=2466n to=2516n
meas tran v4_000 avg vd from=3749n to=3799n
meas tran v5_000 avg vd from=4149n to=4199n
meas tran v1_100 avg vd from=5432n to=5482n
meas tran v3_100 avg vd from=6715n to=6765n
meas tran v4_100 avg vd from=7998n to=8048n
meas tran v5_100 avg vd from=8398n to=8448n
meas tran v1_111 avg vd from=9681n to=9731n
meas tran v3_111 avg vd from=10964n to=11014n
meas tran v4_111 avg vd from=12247n to=12297n
meas tran v5_111 avg vd from=12647n to=12697n
let gain_err_000_pct = 100*(v3_000 - v1_000)/(v5_000 - v4_000)
let gain_err_100_pct = 100*(v3_100 - v1_100)/(v5_100 - v4_100)
let gain_err_111_pct = 100*(v3_111 - v1_111)/(v5_111 - v4_111)

* settling 50 ns after the edges of the steps to H and to L (896 LSB apart)
meas tran vref_held find v(vrs) at=100n
let lsb = 2*vref_held/1024
meas tran h50_000 find vd at=3500n
meas tran l50_000 find vd at=3850n
meas tran h50_100 find vd at=7749n
meas tran l50_100 find vd at=8099n
meas tran h50_111 find vd at=11998n
meas tran l50_111 find vd at=12348n
let settle_000 = max(abs(h50_000 - v4_000), abs(l50_000 - v5_000))
let settle_100 = max(abs(h50_100 - v4_100), abs(l50_100 - v5_100))
let settle_111 = max(abs(h50_111 - v4_111), abs(l50_111 - v5_111))
let step_err_50ns_lsb = max(settle_000, max(settle_100, settle_111))/lsb

* DAC weight b and the fixed capacitance it implies, trim code 100
let dac_weight = (v5_100 - v4_100)/(896*lsb)

print gain_err_000_pct
print gain_err_100_pct
print gain_err_111_pct
print step_err_50ns_lsb
print dac_weight
set weight = "$&dac_weight"

* spare-array capacitances at 1 MHz, carried across plots as variables
alter @vck8[acmag] = 1
ac lin 1 1e6 1e6
let c8 = imag(i(vtop))/(2*pi*1e6)
set cap8 = "$&c8"
alter @vck8[acmag] = 0
alter @vck0[acmag] = 1
ac lin 1 1e6 1e6
let c0 = imag(i(vtop))/(2*pi*1e6)
set cap0 = "$&c0"
alter @vck0[acmag] = 0
alter @vckr[acmag] = 1
ac lin 1 1e6 1e6
let cr = imag(i(vtop))/(2*pi*1e6)
let c256_over_c1 = $cap8/$cap0
let cu_ff = abs($cap0)*1e15
let ct_pf = abs($cap8 + $cap0 + cr)*1e12
let cfixed_ff = ct_pf*1000*(1/$weight - 1)

print cfixed_ff
print c256_over_c1
print cu_ff
print ct_pf
.endc
.end
