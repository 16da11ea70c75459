v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_driver.sch    Gain-unit driver, off while samp is high} -200 -520 0 0 0.25 0.25 {}
C {ipin.sym} -180 -460 0 0 {name=p1 lab=in}
C {ipin.sym} -180 -430 0 0 {name=p2 lab=samp}
C {opin.sym} -180 -400 0 0 {name=p3 lab=out}
C {iopin.sym} -180 -370 0 0 {name=p4 lab=vref}
C {iopin.sym} -180 -340 0 0 {name=p5 lab=vdd}
C {iopin.sym} -180 -310 0 0 {name=p6 lab=vss}
T {enable delay} -200 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPL
L=2
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l8 sig_type=std_logic lab=samp}
C {lab_pin.sym} 20 430 2 0 {name=l9 sig_type=std_logic lab=late}
C {lab_pin.sym} 20 400 2 0 {name=l10 sig_type=std_logic lab=vdd}
T {long pull-up delays the enable by about 4 ns at tt} 70 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MNL
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 520 2 0 {name=l11 sig_type=std_logic lab=late}
C {lab_pin.sym} -20 550 0 0 {name=l12 sig_type=std_logic lab=samp}
C {lab_pin.sym} 20 580 2 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 550 2 0 {name=l14 sig_type=std_logic lab=vss}
T {minimum, releases at once} 70 570 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MCL
L=2
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 670 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=l16 sig_type=std_logic lab=late}
C {lab_pin.sym} 20 730 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 700 2 0 {name=l18 sig_type=std_logic lab=vss}
T {gate capacitance of the delay} 70 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=MCLP
L=2
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 820 2 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 850 0 0 {name=l92 sig_type=std_logic lab=late}
C {lab_pin.sym} 20 880 2 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 850 2 0 {name=l94 sig_type=std_logic lab=vdd}
T {and while late is low, when the falling samp kicks it below vss through MPL} 70 870 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MPE
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 370 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 400 0 0 {name=l20 sig_type=std_logic lab=late}
C {lab_pin.sym} 520 430 2 0 {name=l21 sig_type=std_logic lab=enb}
C {lab_pin.sym} 520 400 2 0 {name=l22 sig_type=std_logic lab=vdd}
T {twice the NMOS} 570 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 550 0 0 {name=MNE
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 520 2 0 {name=l23 sig_type=std_logic lab=enb}
C {lab_pin.sym} 480 550 0 0 {name=l24 sig_type=std_logic lab=late}
C {lab_pin.sym} 520 580 2 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 550 2 0 {name=l26 sig_type=std_logic lab=vss}
T {minimum} 570 570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPF
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 370 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l28 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 430 2 0 {name=l29 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 400 2 0 {name=l30 sig_type=std_logic lab=vdd}
T {twice the NMOS} 870 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 550 0 0 {name=MNF
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 520 2 0 {name=l31 sig_type=std_logic lab=en}
C {lab_pin.sym} 780 550 0 0 {name=l32 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 580 2 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 550 2 0 {name=l34 sig_type=std_logic lab=vss}
T {minimum} 870 570 0 0 0.25 0.25 {}
T {level shift to vref} -200 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPA
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -130 2 0 {name=l35 sig_type=std_logic lab=vref}
C {lab_pin.sym} -20 -100 0 0 {name=l36 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -70 2 0 {name=l37 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -100 2 0 {name=l38 sig_type=std_logic lab=vdd}
T {minimum, its gate at vdd holds it off} 70 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l39 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l40 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 2 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l42 sig_type=std_logic lab=vss}
T {minimum} 70 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MPB
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -130 2 0 {name=l43 sig_type=std_logic lab=vref}
C {lab_pin.sym} 280 -100 0 0 {name=l44 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 -70 2 0 {name=l45 sig_type=std_logic lab=b}
C {lab_pin.sym} 320 -100 2 0 {name=l46 sig_type=std_logic lab=vdd}
T {minimum} 370 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNB
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -30 2 0 {name=l47 sig_type=std_logic lab=b}
C {lab_pin.sym} 280 0 0 0 {name=l48 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 30 2 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 2 0 {name=l50 sig_type=std_logic lab=vss}
T {minimum} 370 20 0 0 0.25 0.25 {}
T {PMOS gate, held at vdd while disabled} 600 -200 0 0 0.25 0.25 {}
T {The vref pull-up has a series device on enb, so the vdd pull-up never meets vref.} 600 -175 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MPH
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -130 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -100 0 0 {name=l52 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 -70 2 0 {name=l53 sig_type=std_logic lab=pg}
C {lab_pin.sym} 720 -100 2 0 {name=l54 sig_type=std_logic lab=vdd}
T {minimum, pg has time to rise while samp is high} 770 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MPP
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -130 2 0 {name=l55 sig_type=std_logic lab=vref}
C {lab_pin.sym} 880 -100 0 0 {name=l56 sig_type=std_logic lab=enb}
C {lab_pin.sym} 920 -70 2 0 {name=l57 sig_type=std_logic lab=pm}
C {lab_pin.sym} 920 -100 2 0 {name=l58 sig_type=std_logic lab=vdd}
T {twice minimum, in series} 970 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPQ
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -30 2 0 {name=l59 sig_type=std_logic lab=pm}
C {lab_pin.sym} 880 0 0 0 {name=l60 sig_type=std_logic lab=b}
C {lab_pin.sym} 920 30 2 0 {name=l61 sig_type=std_logic lab=pg}
C {lab_pin.sym} 920 0 2 0 {name=l62 sig_type=std_logic lab=vdd}
T {twice minimum, in series} 970 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MNQ
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 70 2 0 {name=l63 sig_type=std_logic lab=pg}
C {lab_pin.sym} 880 100 0 0 {name=l64 sig_type=std_logic lab=b}
C {lab_pin.sym} 920 130 2 0 {name=l65 sig_type=std_logic lab=enb}
C {lab_pin.sym} 920 100 2 0 {name=l66 sig_type=std_logic lab=vss}
T {minimum} 970 120 0 0 0.25 0.25 {}
T {MNQ pulls pg down into enb, which sits at vdd while disabled. A series enable} 600 250 0 0 0.25 0.25 {}
T {device here left a node that the falling en and b kicked to -0.27 V.} 600 275 0 0 0.25 0.25 {}
T {NMOS gate, held at vss while disabled} 1200 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=MPR
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -130 2 0 {name=l67 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1280 -100 0 0 {name=l68 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1320 -70 2 0 {name=l69 sig_type=std_logic lab=nm}
C {lab_pin.sym} 1320 -100 2 0 {name=l70 sig_type=std_logic lab=vdd}
T {twice minimum, in series} 1370 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPS
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -30 2 0 {name=l71 sig_type=std_logic lab=nm}
C {lab_pin.sym} 1280 0 0 0 {name=l72 sig_type=std_logic lab=b}
C {lab_pin.sym} 1320 30 2 0 {name=l73 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1320 0 2 0 {name=l74 sig_type=std_logic lab=vdd}
T {twice minimum, in series} 1370 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MNS
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 70 2 0 {name=l75 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1280 100 0 0 {name=l76 sig_type=std_logic lab=b}
C {lab_pin.sym} 1320 130 2 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 100 2 0 {name=l78 sig_type=std_logic lab=vss}
T {minimum} 1370 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MNR
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 70 2 0 {name=l79 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1480 100 0 0 {name=l80 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1520 130 2 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 100 2 0 {name=l82 sig_type=std_logic lab=vss}
T {minimum} 1570 120 0 0 0.25 0.25 {}
T {output stage, sized as a 2 Cu bit} 1800 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -100 0 0 {name=MPO
L=0.15
W=4.2
nf=6
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1920 -130 2 0 {name=l83 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1880 -100 0 0 {name=l84 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1920 -70 2 0 {name=l85 sig_type=std_logic lab=out}
C {lab_pin.sym} 1920 -100 2 0 {name=l86 sig_type=std_logic lab=vdd}
T {six fingers of 0.7 um, well on vdd, so a plate at the input forward-biases nothing} 1970 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MNO
L=0.15
W=1.5
nf=3
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1920 -30 2 0 {name=l87 sig_type=std_logic lab=out}
C {lab_pin.sym} 1880 0 0 0 {name=l88 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1920 30 2 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 0 2 0 {name=l90 sig_type=std_logic lab=vss}
T {three fingers of 0.5 um} 1970 20 0 0 0.25 0.25 {}
