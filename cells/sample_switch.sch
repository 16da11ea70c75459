v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
sample_switch.sch    Bootstrapped NMOS input switch
==============================================================================} -200 -700 0 0 0.3 0.3 {}
C {ipin.sym} -180 -500 0 0 {name=p1 lab=in}
C {opin.sym} -180 -470 0 0 {name=p2 lab=out}
C {ipin.sym} -180 -440 0 0 {name=p3 lab=samp}
C {iopin.sym} -180 -410 0 0 {name=p4 lab=vdd}
C {iopin.sym} -180 -380 0 0 {name=p5 lab=vss}
T {Phase logic} -200 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPB
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -230 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 2 0 {name=l2 sig_type=std_logic lab=sampb}
C {lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=samp}
C {lab_pin.sym} 20 -200 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {sampb starts the gate pull-down at once} 70 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNB
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -130 2 0 {name=l5 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 20 -70 2 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l7 sig_type=std_logic lab=samp}
C {lab_pin.sym} 20 -100 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 2 0 {name=l10 sig_type=std_logic lab=sampdb}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=samp}
C {lab_pin.sym} 20 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {Two slow stages delay samp by about 1.5 ns. Long devices into 2 x 1 um gate loads,} 70 -20 0 0 0.25 0.25 {}
T {because a long inverter with no load kicks its own output 0.2 V past a rail.} 70 5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNA
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 70 2 0 {name=l13 sig_type=std_logic lab=sampdb}
C {lab_pin.sym} 20 130 2 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l15 sig_type=std_logic lab=samp}
C {lab_pin.sym} 20 100 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MCA
L=1
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 230 2 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l19 sig_type=std_logic lab=sampdb}
C {lab_pin.sym} 20 200 2 0 {name=l20 sig_type=std_logic lab=vss}
T {gate loads of the delay} 70 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MCAP
L=1
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 270 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 330 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l23 sig_type=std_logic lab=sampdb}
C {lab_pin.sym} 20 300 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPE
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 430 2 0 {name=l26 sig_type=std_logic lab=sampd}
C {lab_pin.sym} -20 400 0 0 {name=l27 sig_type=std_logic lab=sampdb}
C {lab_pin.sym} 20 400 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNE
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 470 2 0 {name=l29 sig_type=std_logic lab=sampd}
C {lab_pin.sym} 20 530 2 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l31 sig_type=std_logic lab=sampdb}
C {lab_pin.sym} 20 500 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MCE
L=1
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 570 2 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 630 2 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l35 sig_type=std_logic lab=sampd}
C {lab_pin.sym} 20 600 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MCEP
L=1
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 670 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 730 2 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l39 sig_type=std_logic lab=sampd}
C {lab_pin.sym} 20 700 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPL1
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 770 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 830 2 0 {name=l42 sig_type=std_logic lab=late_stack}
C {lab_pin.sym} -20 800 0 0 {name=l43 sig_type=std_logic lab=samp}
C {lab_pin.sym} 20 800 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {late = NOR(samp, sampd): rises about 1 ns after the gate is down, falls with samp} 70 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPL2
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 870 2 0 {name=l45 sig_type=std_logic lab=late_stack}
C {lab_pin.sym} 20 930 2 0 {name=l46 sig_type=std_logic lab=late}
C {lab_pin.sym} -20 900 0 0 {name=l47 sig_type=std_logic lab=sampd}
C {lab_pin.sym} 20 900 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNL1
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 970 2 0 {name=l49 sig_type=std_logic lab=late}
C {lab_pin.sym} 20 1030 2 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l51 sig_type=std_logic lab=samp}
C {lab_pin.sym} 20 1000 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNL2
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1070 2 0 {name=l53 sig_type=std_logic lab=late}
C {lab_pin.sym} 20 1130 2 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1100 0 0 {name=l55 sig_type=std_logic lab=sampd}
C {lab_pin.sym} 20 1100 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPK1
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1170 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1230 2 0 {name=l58 sig_type=std_logic lab=kick_stack}
C {lab_pin.sym} -20 1200 0 0 {name=l59 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 20 1200 2 0 {name=l60 sig_type=std_logic lab=vdd}
T {kick = samp AND sampd: rises once the pull-downs are off, falls with samp} 70 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPK2
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1270 2 0 {name=l61 sig_type=std_logic lab=kick_stack}
C {lab_pin.sym} 20 1330 2 0 {name=l62 sig_type=std_logic lab=kick}
C {lab_pin.sym} -20 1300 0 0 {name=l63 sig_type=std_logic lab=sampdb}
C {lab_pin.sym} 20 1300 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNK1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1370 2 0 {name=l65 sig_type=std_logic lab=kick}
C {lab_pin.sym} 20 1430 2 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l67 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 20 1400 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNK2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1470 2 0 {name=l69 sig_type=std_logic lab=kick}
C {lab_pin.sym} 20 1530 2 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1500 0 0 {name=l71 sig_type=std_logic lab=sampdb}
C {lab_pin.sym} 20 1500 2 0 {name=l72 sig_type=std_logic lab=vss}
T {Boot capacitor and its charger} 1000 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -200 0 0 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 0 {name=l73 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1200 -170 0 0 {name=l74 sig_type=std_logic lab=base}
T {About 0.8 pF, 20 times the gate node, so that the boost loses little to charge sharing and} 1270 -220 0 0 0.25 0.25 {}
T {boost never falls far below vdd when base is pulled down. capm on boost, met3 on base.} 1270 -195 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -50 0 0 {name=MCH
L=0.15
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -80 2 0 {name=l75 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1220 -20 2 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -50 0 0 {name=l77 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 -50 2 0 {name=l78 sig_type=std_logic lab=boost}
T {Charges boost to vdd whenever the switch is off, with no clock, so the capacitor is full after} 1270 -70 0 0 0.25 0.25 {}
T {any length of reset. Wide, so that it pins boost to vdd while base is pulled down.} 1270 -45 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 50 0 0 {name=MBB
L=1
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 20 2 0 {name=l79 sig_type=std_logic lab=base}
C {lab_pin.sym} 1220 80 2 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 50 0 0 {name=l81 sig_type=std_logic lab=late}
C {lab_pin.sym} 1220 50 2 0 {name=l82 sig_type=std_logic lab=vss}
T {Weak and late: base falls over tens of ns after the switch is open, so MCH keeps up} 1270 30 0 0 0.25 0.25 {}
T {and no base or boost junction is forward-biased.} 1270 55 0 0 0.25 0.25 {}
T {Gate drive} 1000 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPT
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 270 2 0 {name=l83 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1220 330 2 0 {name=l84 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1180 300 0 0 {name=l85 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1220 300 2 0 {name=l86 sig_type=std_logic lab=boost}
T {Boost to gate. Long, so that the pull-down drags little charge out of boost} 1270 280 0 0 0.25 0.25 {}
T {before MPX turns it off, and short enough that gate keeps up with boost on closing.} 1270 305 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPX
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 370 2 0 {name=l87 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1220 430 2 0 {name=l88 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1180 400 0 0 {name=l89 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 400 2 0 {name=l90 sig_type=std_logic lab=boost}
T {Lifts pgate to boost once gate falls. Narrow against MNX, because gate lags boost while the switch} 1270 380 0 0 0.25 0.25 {}
T {closes, and a strong MPX then lifts pgate, turns MPT off and leaves the switch half on.} 1270 405 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MNX
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 470 2 0 {name=l91 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1220 530 2 0 {name=l92 sig_type=std_logic lab=base}
C {lab_pin.sym} 1180 500 0 0 {name=l93 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 500 2 0 {name=l94 sig_type=std_logic lab=vss}
T {pgate follows the input while on, so MPT sees the capacitor voltage and no more} 1270 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MKS
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 570 2 0 {name=l95 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1220 630 2 0 {name=l96 sig_type=std_logic lab=base}
C {lab_pin.sym} 1180 600 0 0 {name=l97 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1220 600 2 0 {name=l98 sig_type=std_logic lab=vss}
T {starts the turn-on} 1270 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MIN
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 670 2 0 {name=l99 sig_type=std_logic lab=in}
C {lab_pin.sym} 1220 730 2 0 {name=l100 sig_type=std_logic lab=base}
C {lab_pin.sym} 1180 700 0 0 {name=l101 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 700 2 0 {name=l102 sig_type=std_logic lab=vss}
T {puts the capacitor on the input while on} 1270 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1200 800 0 0 {name=MCG
L=0.9
W=1
nf=1
mult=1
model=nfet_05v0_nvt
spiceprefix=X
}
C {lab_pin.sym} 1220 770 2 0 {name=l103 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 830 2 0 {name=l104 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1180 800 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 800 2 0 {name=l106 sig_type=std_logic lab=vss}
T {5 V native cascode of the pull-down. When cascode is pulled down it falls at once while gate still sits a} 1270 780 0 0 0.25 0.25 {}
T {boost above the input, so this device takes up to about 3 V for a fraction of a nanosecond; a 1.8 V cascode} 1270 805 0 0 0.25 0.25 {}
T {held 2.8 V there. With its source at vdd its threshold is high enough that it leaks 0.1 nA at ff, 70 C while on.} 1270 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MPD
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 870 2 0 {name=l107 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1220 930 2 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 900 0 0 {name=l109 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 1220 900 2 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MPH
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 970 2 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1030 2 0 {name=l112 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1180 1000 0 0 {name=l113 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 1220 1000 2 0 {name=l114 sig_type=std_logic lab=vdd}
T {Holds cascode at vdd while on, so MCG sees the input less about 0.1 vdd, not} 1270 980 0 0 0.25 0.25 {}
T {the boosted gate against a floating node} 1270 1005 0 0 0.25 0.25 {}
T {Switch} 1000 1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1250 0 0 {name=MSW
L=0.15
W=14
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1220 2 0 {name=l115 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 1280 2 0 {name=l116 sig_type=std_logic lab=in}
C {lab_pin.sym} 1180 1250 0 0 {name=l117 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 1250 2 0 {name=l118 sig_type=std_logic lab=vss}
T {Ron about 85 Ohm at ss, 1.71 V, 0 C. Wide, because the gate rides about vdd above the} 1270 1230 0 0 0.25 0.25 {}
T {input and a full-scale step drops Ron/(1 kOhm + Ron) of itself across the switch, which} 1270 1255 0 0 0.25 0.25 {}
T {adds to the oxide voltage at the plate end. Two fingers round a shared drain on the plate.} 1270 1280 0 0 0.25 0.25 {}
T {Estimated wire loads} 1000 1380 0 0 0.3 0.3 {}
C {devices/capa.sym} 1200 1480 0 0 {name=Cwire_gate
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1200 1450 0 1 {name=l119 lab=gate}
C {lab_pin.sym} 1200 1510 0 1 {name=l120 lab=vss}
C {devices/capa.sym} 1280 1480 0 0 {name=Cwire_boost
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1280 1450 0 1 {name=l121 lab=boost}
C {lab_pin.sym} 1280 1510 0 1 {name=l122 lab=vss}
C {devices/capa.sym} 1360 1480 0 0 {name=Cwire_base
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1360 1450 0 1 {name=l123 lab=base}
C {lab_pin.sym} 1360 1510 0 1 {name=l124 lab=vss}
C {devices/capa.sym} 1440 1480 0 0 {name=Cwire_pgate
m=1
value=1f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1440 1450 0 1 {name=l125 lab=pgate}
C {lab_pin.sym} 1440 1510 0 1 {name=l126 lab=vss}
