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
* Binary drivers, repeated so that every step settles to 0.1 LSB in 50 ns
* ------------------------------------------------------------------------------
* instance   in     enb  out    vref  vdd  vss
xd8a         d8     vss  b8     vref  vdd  vss  cdac_driver
xd8b         d8     vss  b8     vref  vdd  vss  cdac_driver
xd8c         d8     vss  b8     vref  vdd  vss  cdac_driver
xd8d         d8     vss  b8     vref  vdd  vss  cdac_driver
xd8e         d8     vss  b8     vref  vdd  vss  cdac_driver
xd8f         d8     vss  b8     vref  vdd  vss  cdac_driver
xd8g         d8     vss  b8     vref  vdd  vss  cdac_driver
xd8h         d8     vss  b8     vref  vdd  vss  cdac_driver
xd8i         d8     vss  b8     vref  vdd  vss  cdac_driver
xd8j         d8     vss  b8     vref  vdd  vss  cdac_driver
xd8k         d8     vss  b8     vref  vdd  vss  cdac_driver
xd8l         d8     vss  b8     vref  vdd  vss  cdac_driver
xd7a         d7     vss  b7     vref  vdd  vss  cdac_driver
xd7b         d7     vss  b7     vref  vdd  vss  cdac_driver
xd7c         d7     vss  b7     vref  vdd  vss  cdac_driver
xd7d         d7     vss  b7     vref  vdd  vss  cdac_driver
xd7e         d7     vss  b7     vref  vdd  vss  cdac_driver
xd7f         d7     vss  b7     vref  vdd  vss  cdac_driver
xd7g         d7     vss  b7     vref  vdd  vss  cdac_driver
xd7h         d7     vss  b7     vref  vdd  vss  cdac_driver
xd6a         d6     vss  b6     vref  vdd  vss  cdac_driver
xd6b         d6     vss  b6     vref  vdd  vss  cdac_driver
xd6c         d6     vss  b6     vref  vdd  vss  cdac_driver
xd6d         d6     vss  b6     vref  vdd  vss  cdac_driver
xd5a         d5     vss  b5     vref  vdd  vss  cdac_driver
xd5b         d5     vss  b5     vref  vdd  vss  cdac_driver
xd4          d4     vss  b4     vref  vdd  vss  cdac_driver
xd3          d3     vss  b3     vref  vdd  vss  cdac_driver
xd2          d2     vss  b2     vref  vdd  vss  cdac_driver
xd1          d1     vss  b1     vref  vdd  vss  cdac_driver
xd0          d0     vss  b0     vref  vdd  vss  cdac_driver
xdt          dt     vss  bt     vref  vdd  vss  cdac_driver

* ------------------------------------------------------------------------------
* Trim drivers
* ------------------------------------------------------------------------------
xt8_2        tr8_2  vss  t8_2   vref  vdd  vss  cdac_driver
xt8_1        tr8_1  vss  t8_1   vref  vdd  vss  cdac_driver
xt8_0        tr8_0  vss  t8_0   vref  vdd  vss  cdac_driver
xt7_2        tr7_2  vss  t7_2   vref  vdd  vss  cdac_driver
xt7_1        tr7_1  vss  t7_1   vref  vdd  vss  cdac_driver
xt7_0        tr7_0  vss  t7_0   vref  vdd  vss  cdac_driver

* ------------------------------------------------------------------------------
* Gain-unit drivers
* ------------------------------------------------------------------------------
* Tristated while samp is high, so the gain units sample vin through their own
* switches; the enable delay inside the driver lets the sample switch open first.
xg8          d8     samp g8     vref  vdd  vss  cdac_driver
xg7          d7     samp g7     vref  vdd  vss  cdac_driver

.ends cdac
