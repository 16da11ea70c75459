v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cdac_driver.sch    Bottom-plate buffer from vref with delayed enable} -200 -500 0 0 0.25 0.25 {}
C {ipin.sym} -180 -430 0 0 {name=p1 lab=in}
C {ipin.sym} -180 -400 0 0 {name=p2 lab=enb}
C {opin.sym} -180 -370 0 0 {name=p3 lab=out}
C {iopin.sym} -180 -340 0 0 {name=p4 lab=vref}
C {iopin.sym} -180 -310 0 0 {name=p5 lab=vdd}
C {iopin.sym} -180 -280 0 0 {name=p6 lab=vss}
T {input inverter} -200 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPI
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -70 2 0 {name=l7 sig_type=std_logic lab=inb}
C {lab_pin.sym} -20 -100 0 0 {name=l8 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -130 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -100 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l11 sig_type=std_logic lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l12 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 2 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l14 sig_type=std_logic lab=vss}
T {tristate output stage from vref} 400 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=MPE
L=0.15
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -120 2 0 {name=l15 sig_type=std_logic lab=psrc}
C {lab_pin.sym} 580 -150 0 0 {name=l16 sig_type=std_logic lab=enp}
C {lab_pin.sym} 620 -180 2 0 {name=l17 sig_type=std_logic lab=vref}
C {lab_pin.sym} 620 -150 2 0 {name=l18 sig_type=std_logic lab=vref}
T {unit of 6 um PMOS against 1.5 um NMOS, repeated per bit in cdac.spice} 670 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -50 0 0 {name=MPO
L=0.15
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -20 2 0 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 -50 0 0 {name=l20 sig_type=std_logic lab=inb}
C {lab_pin.sym} 620 -80 2 0 {name=l21 sig_type=std_logic lab=psrc}
C {lab_pin.sym} 620 -50 2 0 {name=l22 sig_type=std_logic lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 600 50 0 0 {name=MNO
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 20 2 0 {name=l23 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 50 0 0 {name=l24 sig_type=std_logic lab=inb}
C {lab_pin.sym} 620 80 2 0 {name=l25 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 620 50 2 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MNE
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 120 2 0 {name=l27 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 580 150 0 0 {name=l28 sig_type=std_logic lab=enn}
C {lab_pin.sym} 620 180 2 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 150 2 0 {name=l30 sig_type=std_logic lab=vss}
T {enable delay} -200 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPA
L=2
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 430 2 0 {name=l31 sig_type=std_logic lab=slow}
C {lab_pin.sym} -20 400 0 0 {name=l32 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 370 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 2 0 {name=l34 sig_type=std_logic lab=vdd}
T {Long pull-up delays the enable by about 4 ns at tt, so a gain unit} 70 420 0 0 0.25 0.25 {}
T {starts to drive only after the sample switch has opened.} 70 445 0 0 0.25 0.25 {}
T {The release when enb rises is fast.} 70 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MNA
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 520 2 0 {name=l35 sig_type=std_logic lab=slow}
C {lab_pin.sym} -20 550 0 0 {name=l36 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 580 2 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 550 2 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MCD
L=2
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 670 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=l40 sig_type=std_logic lab=slow}
C {lab_pin.sym} 20 730 2 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 700 2 0 {name=l42 sig_type=std_logic lab=vss}
T {gate capacitance of the delay} 70 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MPB
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 430 2 0 {name=l43 sig_type=std_logic lab=enp}
C {lab_pin.sym} 480 400 0 0 {name=l44 sig_type=std_logic lab=slow}
C {lab_pin.sym} 520 370 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 400 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 550 0 0 {name=MNB
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 520 2 0 {name=l47 sig_type=std_logic lab=enp}
C {lab_pin.sym} 480 550 0 0 {name=l48 sig_type=std_logic lab=slow}
C {lab_pin.sym} 520 580 2 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 550 2 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPC
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 430 2 0 {name=l51 sig_type=std_logic lab=enn}
C {lab_pin.sym} 780 400 0 0 {name=l52 sig_type=std_logic lab=enp}
C {lab_pin.sym} 820 370 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 400 2 0 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 550 0 0 {name=MNC
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 520 2 0 {name=l55 sig_type=std_logic lab=enn}
C {lab_pin.sym} 780 550 0 0 {name=l56 sig_type=std_logic lab=enp}
C {lab_pin.sym} 820 580 2 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 550 2 0 {name=l58 sig_type=std_logic lab=vss}
