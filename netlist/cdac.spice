* ==============================================================================
* cdac.spice    One side of the capacitor DAC with its drivers
* ==============================================================================

.subckt cdac top vin samp d8 d7 d6 d5 d4 d3 d2 d1 d0 dt
+ tr8_2 tr8_1 tr8_0 tr7_2 tr7_1 tr7_0 vref vdd vss

* ------------------------------------------------------------------------------
* Array and gain-unit switches
* ------------------------------------------------------------------------------
xarray top b8 b7 b6 b5 b4 b3 b2 b1 b0 bt
+ t8_2 t8_1 t8_0 t7_2 t7_1 t7_0 g8 g7 vss  cdac_array
xgsw   vin samp g8 g7 vdd vss  gain_switch

* ------------------------------------------------------------------------------
* Estimated runs outside the drawn array
* ------------------------------------------------------------------------------
* The array's own wiring comes with its extraction. These stand for the short
* runs from each driver to the array edge and from the top strap's bus to the
* switch and comparator.
cw_top   top   vss  10f
cw_b8    b8    vss  5f
cw_b7    b7    vss  5f
cw_b6    b6    vss  5f
cw_b5    b5    vss  5f
cw_b4    b4    vss  5f
cw_b3    b3    vss  5f
cw_b2    b2    vss  5f
cw_b1    b1    vss  5f
cw_b0    b0    vss  5f
cw_bt    bt    vss  5f
cw_t8_2  t8_2  vss  5f
cw_t8_1  t8_1  vss  5f
cw_t8_0  t8_0  vss  5f
cw_t7_2  t7_2  vss  5f
cw_t7_1  t7_1  vss  5f
cw_t7_0  t7_0  vss  5f
cw_g8    g8    vss  5f
cw_g7    g7    vss  5f

* ------------------------------------------------------------------------------
* Binary and termination drivers
* ------------------------------------------------------------------------------
* The finger counts follow the capacitance, one PMOS finger a Cu and one NMOS
* finger a 4 Cu at b7, with a pre-driver finger for each 32 Cu. Each trial moves
* two neighbouring plates against each other, and the top plate then loads the
* smaller one by (1 + C/2Ct)/(1 - C/2Ct) against the larger, 5/3 for b8 and b7.
* So b8 gets 0.6 of its share and the bits below b7 get 1.3 to 1.6 times
* theirs, and both plates of every pair move together.
* instance   in     out    vref  vdd  vss               nn    np     nd
xd8          d8     b8     vref  vdd  vss  cdac_driver  nn=38 np=152 nd=5
xd7          d7     b7     vref  vdd  vss  cdac_driver  nn=32 np=126 nd=4
xd6          d6     b6     vref  vdd  vss  cdac_driver  nn=21 np=83  nd=3
xd5          d5     b5     vref  vdd  vss  cdac_driver  nn=12 np=47  nd=2
xd4          d4     b4     vref  vdd  vss  cdac_driver  nn=6  np=25  nd=1
xd3          d3     b3     vref  vdd  vss  cdac_driver  nn=3  np=13  nd=1
xd2          d2     b2     vref  vdd  vss  cdac_driver  nn=2  np=6   nd=1
xd1          d1     b1     vref  vdd  vss  cdac_driver  nn=1  np=3   nd=1
xd0          d0     b0     vref  vdd  vss  cdac_driver  nn=1  np=2   nd=1
xdt          dt     bt     vref  vdd  vss  cdac_driver  nn=1  np=2   nd=1

* ------------------------------------------------------------------------------
* Trim drivers
* ------------------------------------------------------------------------------
* The smallest driver, since a trim plate is at most a quarter of a Cu
xt8_2        tr8_2  t8_2   vref  vdd  vss  cdac_driver  nn=1  np=1   nd=1
xt8_1        tr8_1  t8_1   vref  vdd  vss  cdac_driver  nn=1  np=1   nd=1
xt8_0        tr8_0  t8_0   vref  vdd  vss  cdac_driver  nn=1  np=1   nd=1
xt7_2        tr7_2  t7_2   vref  vdd  vss  cdac_driver  nn=1  np=1   nd=1
xt7_1        tr7_1  t7_1   vref  vdd  vss  cdac_driver  nn=1  np=1   nd=1
xt7_0        tr7_0  t7_0   vref  vdd  vss  cdac_driver  nn=1  np=1   nd=1

* ------------------------------------------------------------------------------
* Gain-unit drivers
* ------------------------------------------------------------------------------
* Off while samp is high, so the gain units sample vin through their own
* switches. The enable inside the driver lags samp, so the sample switch
* opens first.
xg8          d8     samp   g8     vref  vdd  vss  gain_driver
xg7          d7     samp   g7     vref  vdd  vss  gain_driver

.ends cdac
