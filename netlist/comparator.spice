* ==============================================================================
* comparator.spice    Bias, preamplifier and StrongARM latch
* ==============================================================================
* Needs the leaf cells bias_mirror, preamp and strongarm_latch.

* ------------------------------------------------------------------------------
* Core with the preamplifier supply and the bias node brought out
* ------------------------------------------------------------------------------
* vdd_preamp feeds only the preamplifier's load resistors, so a bench can
* measure the tail current there. vbp is the beta multiplier's PMOS gate, which
* the start-up bench holds at vdd to force a dead start.
.subckt comparator_core inp inn clk dec vbp vdd vdd_preamp vss
xbias  vbn vbc vbp vdd vss                        bias_mirror
xpre   inp inn outp outn vbn vbc vdd_preamp vss   preamp
xlatch outp outn clk dec vdd vss                  strongarm_latch
.ends comparator_core

* ------------------------------------------------------------------------------
* Comparator as the macro uses it
* ------------------------------------------------------------------------------
.subckt comparator inp inn clk dec vdd vss
xcore  inp inn clk dec vbp vdd vdd vss            comparator_core
.ends comparator
