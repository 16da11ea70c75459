v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_switch.sch    Input switches of the two gain units} -200 200 0 0 0.25 0.25 {}
C {ipin.sym} -180 300 0 0 {name=p1 lab=vin}
C {ipin.sym} -180 330 0 0 {name=p2 lab=samp}
C {iopin.sym} -180 360 0 0 {name=p3 lab=g8}
C {iopin.sym} -180 390 0 0 {name=p4 lab=g7}
C {iopin.sym} -180 420 0 0 {name=p5 lab=vdd}
C {iopin.sym} -180 450 0 0 {name=p6 lab=vss}
T {sample-phase buffers} 100 450 0 0 0.25 0.25 {}
T {minimum inverters, each drives two small gates} 100 475 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPS1
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 630 2 0 {name=l102 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 180 600 0 0 {name=l103 sig_type=std_logic lab=samp}
C {lab_pin.sym} 220 570 2 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 600 2 0 {name=l105 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MNS1
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 670 2 0 {name=l106 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 180 700 0 0 {name=l107 sig_type=std_logic lab=samp}
C {lab_pin.sym} 220 730 2 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 700 2 0 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MPS2
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 630 2 0 {name=l110 sig_type=std_logic lab=sampi}
C {lab_pin.sym} 480 600 0 0 {name=l111 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 520 570 2 0 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 600 2 0 {name=l113 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MNS2
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 670 2 0 {name=l114 sig_type=std_logic lab=sampi}
C {lab_pin.sym} 480 700 0 0 {name=l115 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 520 730 2 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 700 2 0 {name=l117 sig_type=std_logic lab=vss}
T {gain-unit input switches} 800 450 0 0 0.25 0.25 {}
T {LVT pairs, as the sample switch, to pass 0.5 to 1.7 V at ss} 800 475 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MNG8
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 570 2 0 {name=l118 sig_type=std_logic lab=vin}
C {lab_pin.sym} 780 600 0 0 {name=l119 sig_type=std_logic lab=sampi}
C {lab_pin.sym} 820 630 2 0 {name=l120 sig_type=std_logic lab=g8}
C {lab_pin.sym} 820 600 2 0 {name=l121 sig_type=std_logic lab=vss}
T {a few ns to charge a gain unit in the 833 ns window} 870 620 0 0 0.25 0.25 {}
T {shortest LVT PMOS with a model} 870 770 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 750 0 0 {name=MPG8
L=0.35
W=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 780 2 0 {name=l122 sig_type=std_logic lab=vin}
C {lab_pin.sym} 780 750 0 0 {name=l123 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 820 720 2 0 {name=l124 sig_type=std_logic lab=g8}
C {lab_pin.sym} 820 750 2 0 {name=l125 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MNG7
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 570 2 0 {name=l126 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1180 600 0 0 {name=l127 sig_type=std_logic lab=sampi}
C {lab_pin.sym} 1220 630 2 0 {name=l128 sig_type=std_logic lab=g7}
C {lab_pin.sym} 1220 600 2 0 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 750 0 0 {name=MPG7
L=0.35
W=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 780 2 0 {name=l130 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1180 750 0 0 {name=l131 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 1220 720 2 0 {name=l132 sig_type=std_logic lab=g7}
C {lab_pin.sym} 1220 750 2 0 {name=l133 sig_type=std_logic lab=vdd}
