v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cdac_driver.sch    Bottom-plate driver from vref, sized by fingers} -200 -520 0 0 0.25 0.25 {}
C {ipin.sym} -180 -460 0 0 {name=p1 lab=in}
C {opin.sym} -180 -430 0 0 {name=p2 lab=out}
C {iopin.sym} -180 -400 0 0 {name=p3 lab=vref}
C {iopin.sym} -180 -370 0 0 {name=p4 lab=vdd}
C {iopin.sym} -180 -340 0 0 {name=p5 lab=vss}
T {finger counts, set per instance} 300 -520 0 0 0.25 0.25 {}
C {code_shown.sym} 300 -480 0 0 {name=sizes only_toplevel=false value=".param nn=1 np=1 nd=1
.param wno=\{0.5*nn\} wpo=\{0.7*np\}
.param wsp=\{0.64*nd\} wsn=\{0.42*nd\} wnl=\{0.42*nd\} wpl=\{0.84*nd\}"}
T {level shift to vref} -200 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPA
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -130 2 0 {name=l6 sig_type=std_logic lab=vref}
C {lab_pin.sym} -20 -100 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -70 2 0 {name=l8 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -100 2 0 {name=l9 sig_type=std_logic lab=vdd}
T {minimum, its gate at vdd holds it off} 70 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l13 sig_type=std_logic lab=vss}
T {minimum} 70 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MPB
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -130 2 0 {name=l14 sig_type=std_logic lab=vref}
C {lab_pin.sym} 280 -100 0 0 {name=l15 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 -70 2 0 {name=l16 sig_type=std_logic lab=b}
C {lab_pin.sym} 320 -100 2 0 {name=l17 sig_type=std_logic lab=vdd}
T {minimum, drives only the switch gates} 370 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNB
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -30 2 0 {name=l18 sig_type=std_logic lab=b}
C {lab_pin.sym} 280 0 0 0 {name=l19 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 30 2 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 2 0 {name=l21 sig_type=std_logic lab=vss}
T {minimum} 370 20 0 0 0.25 0.25 {}
T {pre-driver, one finger a 32 Cu} 600 -200 0 0 0.25 0.25 {}
T {Each side of the gate ramp runs through a limiter whose gate is static, so the} 600 -175 0 0 0.25 0.25 {}
T {slow ramp does not load b and the limiter's gate area does not couple into g.} 600 -150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -100 0 0 {name=MPL
L=2
W=wpl
nf=nd
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 -130 2 0 {name=l22 sig_type=std_logic lab=vref}
C {lab_pin.sym} 680 -100 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -70 2 0 {name=l24 sig_type=std_logic lab=pl}
C {lab_pin.sym} 720 -100 2 0 {name=l25 sig_type=std_logic lab=vref}
T {lets g rise about 0.1 V/ns, low threshold and no body effect to track MNL} 770 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPD
L=0.15
W=wsp
nf=nd
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -30 2 0 {name=l26 sig_type=std_logic lab=pl}
C {lab_pin.sym} 680 0 0 0 {name=l27 sig_type=std_logic lab=b}
C {lab_pin.sym} 720 30 2 0 {name=l28 sig_type=std_logic lab=g}
C {lab_pin.sym} 720 0 2 0 {name=l29 sig_type=std_logic lab=vdd}
T {switch, small beside the limiter} 770 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MND
L=0.15
W=wsn
nf=nd
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 70 2 0 {name=l30 sig_type=std_logic lab=g}
C {lab_pin.sym} 680 100 0 0 {name=l31 sig_type=std_logic lab=b}
C {lab_pin.sym} 720 130 2 0 {name=l32 sig_type=std_logic lab=nl}
C {lab_pin.sym} 720 100 2 0 {name=l33 sig_type=std_logic lab=vss}
T {switch, minimum finger} 770 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MNL
L=4
W=wnl
nf=nd
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 170 2 0 {name=l34 sig_type=std_logic lab=nl}
C {lab_pin.sym} 680 200 0 0 {name=l35 sig_type=std_logic lab=vref}
C {lab_pin.sym} 720 230 2 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 200 2 0 {name=l37 sig_type=std_logic lab=vss}
T {lets g fall about 0.1 V/ns} 770 220 0 0 0.25 0.25 {}
T {output stage} 1200 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=MPO
L=0.15
W=wpo
nf=np
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -130 2 0 {name=l38 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1280 -100 0 0 {name=l39 sig_type=std_logic lab=g}
C {lab_pin.sym} 1320 -70 2 0 {name=l40 sig_type=std_logic lab=out}
C {lab_pin.sym} 1320 -100 2 0 {name=l41 sig_type=std_logic lab=vdd}
T {0.7 um a finger, five times the NMOS for 1.2 V of drive, well on vdd} 1370 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNO
L=0.15
W=wno
nf=nn
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -30 2 0 {name=l42 sig_type=std_logic lab=out}
C {lab_pin.sym} 1280 0 0 0 {name=l43 sig_type=std_logic lab=g}
C {lab_pin.sym} 1320 30 2 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 2 0 {name=l45 sig_type=std_logic lab=vss}
T {0.5 um a finger, under 0.1 ns a Cu when held} 1370 20 0 0 0.25 0.25 {}
