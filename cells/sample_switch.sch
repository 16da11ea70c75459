v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sample_switch.sch    Input T-switch with boosted top-side gate} -200 -600 0 0 0.25 0.25 {}
C {ipin.sym} -180 -500 0 0 {name=p1 lab=in}
C {opin.sym} -180 -470 0 0 {name=p2 lab=out}
C {ipin.sym} -180 -440 0 0 {name=p3 lab=samp}
C {iopin.sym} -180 -410 0 0 {name=p4 lab=vdd}
C {iopin.sym} -180 -380 0 0 {name=p5 lab=vss}
T {phase logic} -200 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPD1
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -170 2 0 {name=l1 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 20 -230 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=samp}
C {lab_pin.sym} 20 -200 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {wide, so the NAND behind it cannot kick sampb above vdd} 70 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MND1
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -130 2 0 {name=l5 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 20 -70 2 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l7 sig_type=std_logic lab=samp}
C {lab_pin.sym} 20 -100 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 50 0 0 {name=MPS1
L=2
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 80 2 0 {name=l9 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 20 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 50 0 0 {name=l11 sig_type=std_logic lab=samp}
C {lab_pin.sym} 20 50 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {Long devices into two gate capacitors set the phase delay:} 70 30 0 0 0.25 0.25 {}
T {8 to 14 ns from opening to the boost, 3 to 4 ns at closing.} 70 55 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MNS1
L=2
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 120 2 0 {name=l13 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 180 2 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 150 0 0 {name=l15 sig_type=std_logic lab=samp}
C {lab_pin.sym} 20 150 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MCS
L=2
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 220 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 280 2 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 250 0 0 {name=l19 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 250 2 0 {name=l20 sig_type=std_logic lab=vss}
T {gate capacitance of the delay} 70 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=MCT
L=2
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 380 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 320 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 350 0 0 {name=l23 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 350 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPS2
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 530 2 0 {name=l25 sig_type=std_logic lab=sd}
C {lab_pin.sym} 20 470 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l27 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 500 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNS2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 570 2 0 {name=l29 sig_type=std_logic lab=sd}
C {lab_pin.sym} 20 630 2 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l31 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 600 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPD3
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 730 2 0 {name=l33 sig_type=std_logic lab=sx}
C {lab_pin.sym} 20 670 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l35 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 20 700 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {sx lags samp, so the input side opens after MP2} 70 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MND3
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 770 2 0 {name=l37 sig_type=std_logic lab=sx}
C {lab_pin.sym} 20 830 2 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l39 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 20 800 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPAA
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 930 2 0 {name=l41 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 870 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l43 sig_type=std_logic lab=sx}
C {lab_pin.sym} 20 900 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {nd drives MP1; stiff against the swing of mid when the switch closes} 70 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MPAB
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 930 2 0 {name=l45 sig_type=std_logic lab=nd}
C {lab_pin.sym} 320 870 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 900 0 0 {name=l47 sig_type=std_logic lab=sd}
C {lab_pin.sym} 320 900 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNAA
L=0.15
W=6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 970 2 0 {name=l49 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 1030 2 0 {name=l50 sig_type=std_logic lab=ax}
C {lab_pin.sym} -20 1000 0 0 {name=l51 sig_type=std_logic lab=sx}
C {lab_pin.sym} 20 1000 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNAB
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1070 2 0 {name=l53 sig_type=std_logic lab=ax}
C {lab_pin.sym} 20 1130 2 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1100 0 0 {name=l55 sig_type=std_logic lab=sd}
C {lab_pin.sym} 20 1100 2 0 {name=l56 sig_type=std_logic lab=vss}
T {narrow, so its falling gate cannot pull the stack node far below vss} 70 1080 0 0 0.25 0.25 {}
T {while nd sits at vdd through the hold} 70 1105 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=MPD2
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1280 2 0 {name=l57 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 1220 2 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1250 0 0 {name=l59 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 1250 2 0 {name=l60 sig_type=std_logic lab=vdd}
T {drives both NMOS gates and the pg pull-down} 70 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1350 0 0 {name=MND2
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1320 2 0 {name=l61 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 1380 2 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1350 0 0 {name=l63 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 1350 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPOA
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -170 2 0 {name=l65 sig_type=std_logic lab=ox}
C {lab_pin.sym} 1220 -230 2 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l67 sig_type=std_logic lab=samp}
C {lab_pin.sym} 1220 -200 2 0 {name=l68 sig_type=std_logic lab=vdd}
T {kn rises once samp and sd are both low and falls as soon as samp rises,} 1270 -220 0 0 0.25 0.25 {}
T {so the boost is built late and taken down first} 1270 -195 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MPOB
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -70 2 0 {name=l69 sig_type=std_logic lab=kn}
C {lab_pin.sym} 1220 -130 2 0 {name=l70 sig_type=std_logic lab=ox}
C {lab_pin.sym} 1180 -100 0 0 {name=l71 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1220 -100 2 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNOA
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 2 0 {name=l73 sig_type=std_logic lab=kn}
C {lab_pin.sym} 1220 30 2 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l75 sig_type=std_logic lab=samp}
C {lab_pin.sym} 1220 0 2 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNOB
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 2 0 {name=l77 sig_type=std_logic lab=kn}
C {lab_pin.sym} 1520 30 2 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l79 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1520 0 2 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=MPK1
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 180 2 0 {name=l81 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1220 120 2 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 150 0 0 {name=l83 sig_type=std_logic lab=kn}
C {lab_pin.sym} 1220 150 2 0 {name=l84 sig_type=std_logic lab=vdd}
T {kb turns on the middle-node pull-up} 1270 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MNK1
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 220 2 0 {name=l85 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1220 280 2 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 250 0 0 {name=l87 sig_type=std_logic lab=kn}
C {lab_pin.sym} 1220 250 2 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 350 0 0 {name=MPK2
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 380 2 0 {name=l89 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1220 320 2 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 350 0 0 {name=l91 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1220 350 2 0 {name=l92 sig_type=std_logic lab=vdd}
T {two gate delays: mid reaches vdd before MPU lets go of pg} 1270 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=MNK2
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 420 2 0 {name=l93 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1220 480 2 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 450 0 0 {name=l95 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1220 450 2 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 550 0 0 {name=MPK3
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 580 2 0 {name=l97 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1220 520 2 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 550 0 0 {name=l99 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1220 550 2 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 650 0 0 {name=MNK3
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 620 2 0 {name=l101 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1220 680 2 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 650 0 0 {name=l103 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1220 650 2 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=MPUA
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 780 2 0 {name=l105 sig_type=std_logic lab=u}
C {lab_pin.sym} 1220 720 2 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 750 0 0 {name=l107 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 1220 750 2 0 {name=l108 sig_type=std_logic lab=vdd}
T {u holds MPU on from opening until k2 falls} 1270 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 750 0 0 {name=MPUB
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 780 2 0 {name=l109 sig_type=std_logic lab=u}
C {lab_pin.sym} 1520 720 2 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 750 0 0 {name=l111 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1520 750 2 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 850 0 0 {name=MNUA
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 820 2 0 {name=l113 sig_type=std_logic lab=u}
C {lab_pin.sym} 1220 880 2 0 {name=l114 sig_type=std_logic lab=ux}
C {lab_pin.sym} 1180 850 0 0 {name=l115 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 1220 850 2 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 950 0 0 {name=MNUB
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 920 2 0 {name=l117 sig_type=std_logic lab=ux}
C {lab_pin.sym} 1220 980 2 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 950 0 0 {name=l119 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1220 950 2 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=MPK4
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1130 2 0 {name=l121 sig_type=std_logic lab=ub}
C {lab_pin.sym} 1220 1070 2 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1100 0 0 {name=l123 sig_type=std_logic lab=u}
C {lab_pin.sym} 1220 1100 2 0 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNK4
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1170 2 0 {name=l125 sig_type=std_logic lab=ub}
C {lab_pin.sym} 1220 1230 2 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1200 0 0 {name=l127 sig_type=std_logic lab=u}
C {lab_pin.sym} 1220 1200 2 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=MPKA
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1330 2 0 {name=l129 sig_type=std_logic lab=kx}
C {lab_pin.sym} 1220 1270 2 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1300 0 0 {name=l131 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1220 1300 2 0 {name=l132 sig_type=std_logic lab=vdd}
T {the kick waits for u to be high} 1270 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=MPKB
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1430 2 0 {name=l133 sig_type=std_logic lab=kn2}
C {lab_pin.sym} 1220 1370 2 0 {name=l134 sig_type=std_logic lab=kx}
C {lab_pin.sym} 1180 1400 0 0 {name=l135 sig_type=std_logic lab=ub}
C {lab_pin.sym} 1220 1400 2 0 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MNKA
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1470 2 0 {name=l137 sig_type=std_logic lab=kn2}
C {lab_pin.sym} 1220 1530 2 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1500 0 0 {name=l139 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1220 1500 2 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MNKB
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1470 2 0 {name=l141 sig_type=std_logic lab=kn2}
C {lab_pin.sym} 1520 1530 2 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1500 0 0 {name=l143 sig_type=std_logic lab=ub}
C {lab_pin.sym} 1520 1500 2 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1650 0 0 {name=MPK7
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1680 2 0 {name=l145 sig_type=std_logic lab=kb2}
C {lab_pin.sym} 1220 1620 2 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1650 0 0 {name=l147 sig_type=std_logic lab=kn2}
C {lab_pin.sym} 1220 1650 2 0 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1750 0 0 {name=MNK7
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1720 2 0 {name=l149 sig_type=std_logic lab=kb2}
C {lab_pin.sym} 1220 1780 2 0 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1750 0 0 {name=l151 sig_type=std_logic lab=kn2}
C {lab_pin.sym} 1220 1750 2 0 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1850 0 0 {name=MPK8
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1880 2 0 {name=l153 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1220 1820 2 0 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1850 0 0 {name=l155 sig_type=std_logic lab=kb2}
C {lab_pin.sym} 1220 1850 2 0 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1950 0 0 {name=MNK8
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1920 2 0 {name=l157 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1220 1980 2 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1950 0 0 {name=l159 sig_type=std_logic lab=kb2}
C {lab_pin.sym} 1220 1950 2 0 {name=l160 sig_type=std_logic lab=vss}
T {input and output transmission gates} 2400 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -200 0 0 {name=MN1
L=0.15
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2620 -230 2 0 {name=l161 sig_type=std_logic lab=in}
C {lab_pin.sym} 2620 -170 2 0 {name=l162 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2580 -200 0 0 {name=l163 sig_type=std_logic lab=on}
C {lab_pin.sym} 2620 -200 2 0 {name=l164 sig_type=std_logic lab=vss}
T {LVT pair keeps 1.34 k at ss, 1.71 V, 0 C through both gates} 2670 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -50 0 0 {name=MP1
L=0.35
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2620 -20 2 0 {name=l165 sig_type=std_logic lab=in}
C {lab_pin.sym} 2620 -80 2 0 {name=l166 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2580 -50 0 0 {name=l167 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2620 -50 2 0 {name=l168 sig_type=std_logic lab=vdd}
T {shortest LVT PMOS with a model} 2670 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 100 0 0 {name=MN2
L=0.15
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2620 70 2 0 {name=l169 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2620 130 2 0 {name=l170 sig_type=std_logic lab=out}
C {lab_pin.sym} 2580 100 0 0 {name=l171 sig_type=std_logic lab=on}
C {lab_pin.sym} 2620 100 2 0 {name=l172 sig_type=std_logic lab=vss}
T {as MN1} 2670 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 250 0 0 {name=MP2
L=0.35
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2620 280 2 0 {name=l173 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2620 220 2 0 {name=l174 sig_type=std_logic lab=out}
C {lab_pin.sym} 2580 250 0 0 {name=l175 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2620 250 2 0 {name=l176 sig_type=std_logic lab=vdd}
T {as MP1; its gate is pg, kicked about 0.43 V above vdd in hold,} 2670 230 0 0 0.25 0.25 {}
T {which cuts its leakage at ff, 70 C, 1.71 V from about 1 uA to under 0.2 nA} 2670 255 0 0 0.25 0.25 {}
T {middle node hold} 2400 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 500 0 0 {name=MPM
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 530 2 0 {name=l177 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2620 470 2 0 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 500 0 0 {name=l179 sig_type=std_logic lab=kb}
C {lab_pin.sym} 2620 500 2 0 {name=l180 sig_type=std_logic lab=vdd}
T {Holds mid at vdd in hold, so MP2 and MN2 see a quiet, high drain. It also} 2670 480 0 0 0.25 0.25 {}
T {carries the leakage of MP1 into a low input, up to 1.8 uA at ff, 70 C.} 2670 505 0 0 0.25 0.25 {}
T {top-side gate boost} 2400 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2600 750 0 0 {name=MPU
L=0.35
W=8
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2620 780 2 0 {name=l181 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2620 720 2 0 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 750 0 0 {name=l183 sig_type=std_logic lab=u}
C {lab_pin.sym} 2620 750 2 0 {name=l184 sig_type=std_logic lab=vb}
T {Lifts pg past 1.2 V within 0.7 ns of samp falling. Wide, because a slower edge} 2670 730 0 0 0.25 0.25 {}
T {made MP2's injection depend more on the input. Its channel charge, released when u} 2670 755 0 0 0.25 0.25 {}
T {rises, gives most of the boost. High threshold, so that it then conducts} 2670 780 0 0 0.25 0.25 {}
T {backwards with 0.43 V of Vsg by under 1 nA at ff, 70 C.} 2670 805 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2600 900 0 0 {name=MPC
L=0.35
W=4
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2620 930 2 0 {name=l185 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2620 870 2 0 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 900 0 0 {name=l187 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2620 900 2 0 {name=l188 sig_type=std_logic lab=vb}
T {Clamps MPU's well (vb) to vdd until the kick. Wide, because pg's rise couples} 2670 880 0 0 0.25 0.25 {}
T {into vb through MPU's drain junction and must not lift it.} 2670 905 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1050 0 0 {name=MPW
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2620 1080 2 0 {name=l189 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2620 1020 2 0 {name=l190 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2580 1050 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 1050 2 0 {name=l192 sig_type=std_logic lab=vb}
T {lifts vb with pg once pg is above vdd, so MPU's drain never forward-biases its well} 2670 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1200 0 0 {name=CB model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 1170 0 0 {name=l193 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2600 1230 0 0 {name=l194 sig_type=std_logic lab=kick}
T {Adds about 0.07 V to the 0.36 V that u's rising edge leaves on pg through MPU} 2670 1180 0 0 0.25 0.25 {}
T {(ff, 70 C, 1.71 V). Kept small, so that pg peaks at 2.40 V at 1.89 V, 1.90 V above a 0.5 V plate.} 2670 1205 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1350 0 0 {name=MNC
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 1320 2 0 {name=l195 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2620 1380 2 0 {name=l196 sig_type=std_logic lab=px}
C {lab_pin.sym} 2580 1350 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 1350 2 0 {name=l198 sig_type=std_logic lab=vss}
T {cascode, so no oxide of the pull-down sees pg's 2.40 V} 2670 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1500 0 0 {name=MND
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 1470 2 0 {name=l199 sig_type=std_logic lab=px}
C {lab_pin.sym} 2620 1530 2 0 {name=l200 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 1500 0 0 {name=l201 sig_type=std_logic lab=on}
C {lab_pin.sym} 2620 1500 2 0 {name=l202 sig_type=std_logic lab=vss}
T {pulls pg to vss in about 0.2 ns when the switch closes} 2670 1480 0 0 0.25 0.25 {}
