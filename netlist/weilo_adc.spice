* ==============================================================================
* weilo_adc.spice    Weilo 10-bit SAR ADC macro, top level
* ==============================================================================
* Needs cdac.spice, comparator.spice and the synthesised sar_logic.spice.

.subckt weilo_adc vinp vinn vref clk rst_n
+ trim_msb_2 trim_msb_1 trim_msb_0 trim_msb1_2 trim_msb1_1 trim_msb1_0
+ data_9 data_8 data_7 data_6 data_5 data_4 data_3 data_2 data_1 data_0 valid
+ vdd vss

* ------------------------------------------------------------------------------
* Sampling switches
* ------------------------------------------------------------------------------
xswp  vinp  top_p  samp  vdd vss  sample_switch
xswn  vinn  top_n  samp  vdd vss  sample_switch

* ------------------------------------------------------------------------------
* Capacitor DACs, P and N sides
* ------------------------------------------------------------------------------
xdacp top_p vinp samp dp_8 dp_7 dp_6 dp_5 dp_4 dp_3 dp_2 dp_1 dp_0 dpt
+ tp8_2 tp8_1 tp8_0 tp7_2 tp7_1 tp7_0 vref vdd vss  cdac
xdacn top_n vinn samp dn_8 dn_7 dn_6 dn_5 dn_4 dn_3 dn_2 dn_1 dn_0 dnt
+ tn8_2 tn8_1 tn8_0 tn7_2 tn7_1 tn7_0 vref vdd vss  cdac

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
xcmp  top_p top_n cmp_clk dec vdd vss  comparator

* ------------------------------------------------------------------------------
* SAR logic
* ------------------------------------------------------------------------------
xlogic clk rst_n dec
+ trim_msb_2 trim_msb_1 trim_msb_0 trim_msb1_2 trim_msb1_1 trim_msb1_0
+ samp cmp_clk
+ dp_8 dp_7 dp_6 dp_5 dp_4 dp_3 dp_2 dp_1 dp_0
+ dn_8 dn_7 dn_6 dn_5 dn_4 dn_3 dn_2 dn_1 dn_0
+ dpt dnt
+ tp8_2 tp8_1 tp8_0 tp7_2 tp7_1 tp7_0 tn8_2 tn8_1 tn8_0 tn7_2 tn7_1 tn7_0
+ data_9 data_8 data_7 data_6 data_5 data_4 data_3 data_2 data_1 data_0 valid
+ vdd vss  sar_logic

.ends weilo_adc
