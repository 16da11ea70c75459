* ==============================================================================
* inv_chain.sp    Edge overshoot of kit inverters at fanout four
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and input edge
* ------------------------------------------------------------------------------
* The chain runs from {vdd}, which the run sets to 1.95 V, the highest supply
* of the kit's standard-cell corners. The first inverter only shapes the
* edge, so the judged stages see the edges of a real gate.
.param tper = 10n
vdd  vdd  0  {vdd}
vin  in   0  pulse(0 {vdd} 2n 100p 100p {tper/2-100p} {tper})

* ------------------------------------------------------------------------------
* Chain, each stage loaded by the next and three more inverters
* ------------------------------------------------------------------------------
xshape  in  0 0 vdd vdd n1  sky130_fd_sc_hd__inv_1
xstage1 n1  0 0 vdd vdd n2  sky130_fd_sc_hd__inv_2
xstage2 n2  0 0 vdd vdd n3  sky130_fd_sc_hd__inv_2
xstage3 n3  0 0 vdd vdd n4  sky130_fd_sc_hd__inv_2
xstage4 n4  0 0 vdd vdd n5  sky130_fd_sc_hd__inv_2
xstage5 n5  0 0 vdd vdd n6  sky130_fd_sc_hd__inv_2
xfan1a  n2  0 0 vdd vdd f1a sky130_fd_sc_hd__inv_2
xfan1b  n2  0 0 vdd vdd f1b sky130_fd_sc_hd__inv_2
xfan1c  n2  0 0 vdd vdd f1c sky130_fd_sc_hd__inv_2
xfan2a  n3  0 0 vdd vdd f2a sky130_fd_sc_hd__inv_2
xfan2b  n3  0 0 vdd vdd f2b sky130_fd_sc_hd__inv_2
xfan2c  n3  0 0 vdd vdd f2c sky130_fd_sc_hd__inv_2
xfan3a  n4  0 0 vdd vdd f3a sky130_fd_sc_hd__inv_2
xfan3b  n4  0 0 vdd vdd f3b sky130_fd_sc_hd__inv_2
xfan3c  n4  0 0 vdd vdd f3c sky130_fd_sc_hd__inv_2
xfan4a  n5  0 0 vdd vdd f4a sky130_fd_sc_hd__inv_2
xfan4b  n5  0 0 vdd vdd f4b sky130_fd_sc_hd__inv_2
xfan4c  n5  0 0 vdd vdd f4c sky130_fd_sc_hd__inv_2
xfan5a  n6  0 0 vdd vdd f5a sky130_fd_sc_hd__inv_2
xfan5b  n6  0 0 vdd vdd f5b sky130_fd_sc_hd__inv_2
xfan5c  n6  0 0 vdd vdd f5c sky130_fd_sc_hd__inv_2
xfan5d  n6  0 0 vdd vdd f5d sky130_fd_sc_hd__inv_2

* wire of a short local route on every net
cw2 n2 0 2f
cw3 n3 0 2f
cw4 n4 0 2f
cw5 n5 0 2f
cw6 n6 0 2f

.save v(in) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(vdd)

.tran 1p 32n 0 5p

.control
set num_threads=1
set filetype=binary
run
write inv_chain.raw
.endc
.end
