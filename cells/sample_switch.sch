v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sample_switch.sch    Input T-switch with its own gate drivers} -200 -500 0 0 0.25 0.25 {}
C {ipin.sym} -180 -400 0 0 {name=p1 lab=in}
C {opin.sym} -180 -370 0 0 {name=p2 lab=out}
C {ipin.sym} -180 -340 0 0 {name=p3 lab=samp}
C {iopin.sym} -180 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -180 -280 0 0 {name=p5 lab=vss}
T {gate drivers} -200 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPD1
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -70 2 0 {name=l6 sig_type=std_logic lab=sampb}
C {lab_pin.sym} -20 -100 0 0 {name=l7 sig_type=std_logic lab=samp}
C {lab_pin.sym} 20 -130 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -100 2 0 {name=l9 sig_type=std_logic lab=vdd}
T {drives both PMOS gates and the hold device} 70 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MND1
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l10 sig_type=std_logic lab=sampb}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=samp}
C {lab_pin.sym} 20 30 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MPD2
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -70 2 0 {name=l14 sig_type=std_logic lab=sampi}
C {lab_pin.sym} 380 -100 0 0 {name=l15 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 420 -130 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -100 2 0 {name=l17 sig_type=std_logic lab=vdd}
T {drives both NMOS gates} 470 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MND2
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -30 2 0 {name=l18 sig_type=std_logic lab=sampi}
C {lab_pin.sym} 380 0 0 0 {name=l19 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 420 30 2 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 2 0 {name=l21 sig_type=std_logic lab=vss}
T {input and output transmission gates} -200 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MN1
L=0.15
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 270 2 0 {name=l22 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 300 0 0 {name=l23 sig_type=std_logic lab=sampi}
C {lab_pin.sym} 20 330 2 0 {name=l24 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 300 2 0 {name=l25 sig_type=std_logic lab=vss}
T {LVT pair keeps 1.34 k at ss, 1.71 V, 0 C through both gates} 70 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 450 0 0 {name=MP1
L=0.35
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 480 2 0 {name=l26 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 450 0 0 {name=l27 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 20 420 2 0 {name=l28 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 450 2 0 {name=l29 sig_type=std_logic lab=vdd}
T {shortest LVT PMOS with a model} 70 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=MN2
L=0.15
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 270 2 0 {name=l30 sig_type=std_logic lab=mid}
C {lab_pin.sym} 480 300 0 0 {name=l31 sig_type=std_logic lab=sampi}
C {lab_pin.sym} 520 330 2 0 {name=l32 sig_type=std_logic lab=out}
C {lab_pin.sym} 520 300 2 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 450 0 0 {name=MP2
L=0.35
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 480 2 0 {name=l34 sig_type=std_logic lab=mid}
C {lab_pin.sym} 480 450 0 0 {name=l35 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 520 420 2 0 {name=l36 sig_type=std_logic lab=out}
C {lab_pin.sym} 520 450 2 0 {name=l37 sig_type=std_logic lab=vdd}
T {middle node hold} -200 570 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MNH
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 670 2 0 {name=l38 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 700 0 0 {name=l39 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 20 730 2 0 {name=l40 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 700 2 0 {name=l41 sig_type=std_logic lab=vss}
T {In hold the middle node sinks MP1's leakage into a diode, so it} 70 720 0 0 0.25 0.25 {}
T {sits near 0.5 V and both output devices see a reverse gate drive.} 70 745 0 0 0.25 0.25 {}
T {A lone LVT gate leaked 360 nA at ff, 1.71 V, 70 C with the input at 1.70 V.} 70 770 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MND
L=0.5
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 670 2 0 {name=l42 sig_type=std_logic lab=hold}
C {lab_pin.sym} 480 700 0 0 {name=l43 sig_type=std_logic lab=hold}
C {lab_pin.sym} 520 730 2 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 700 2 0 {name=l45 sig_type=std_logic lab=vss}
