v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
strongarm_latch.sch    StrongARM latch with ratioed set-reset output
==============================================================================} 0 -1100 0 0 0.3 0.3 {}
T {StrongARM core} 240 -960 0 0 0.3 0.3 {}
T {Set-reset latch and output} 1100 -960 0 0 0.3 0.3 {}
T {Minimum length for speed. The input pair is 2 um wide
to keep its offset a few mV, which the preamplifier
divides by its gain. Reset devices 0.5 um.} 240 -180 0 0 0.2 0.2 {}
T {ap and an each drive one minimum inverter, so their load
is small and does not depend on the held decision. The
set-reset stage has no stacked devices: sp and sn pull q or
qb down against weak cross-coupled inverters, so no inner
node is left floating. The set devices are minimum width
to keep their gate-drain kick on q and qb small. The
keepers are 0.5 um long so that a set device overpowers
them at every corner.
dec is taken through an inverter from qb, with an equal
inverter on q, so both sides see the same load.} 1100 -180 0 0 0.2 0.2 {}
T {Gate capacitors of about 12 fF hold ap and an
down when precharge lifts the other side. an and
xn rise within 0.1 ns and couple into ap through
the cross-coupled pair, which took ap 0.13 V above
vdd at ff and forward-biased the PMOS drains.
1.5 x 1 um cuts that to about 0.06 V and keeps
the decision under 1 ns at ss.} 880 -200 0 0 0.2 0.2 {}
T {PMOS gate capacitors of about 8 fF, full while
q or qb is low. A set device pulls qb down
in 40 ps, and the keepers' gate-drain overlap
kicked the low q to -0.15 V at ff. 2 x 0.5 um
holds the kick near -0.06 V.} 1660 -460 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 -1000 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 40 -960 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} 40 -920 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 120 -880 0 0 {name=p4 lab=dec}
C {devices/iopin.sym} 40 -840 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -800 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=M0
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l2 lab=tl}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=M1
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l6 lab=xp}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l7 lab=tl}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=M2
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l9 lab=inn}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l10 lab=xn}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l11 lab=tl}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -540 0 0 {name=M3
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -540 0 0 {name=l13 lab=an}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l14 lab=ap}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l15 lab=xp}
C {devices/lab_pin.sym} 320 -540 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -540 0 0 {name=M4
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -540 0 0 {name=l17 lab=ap}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l18 lab=an}
C {devices/lab_pin.sym} 520 -510 0 1 {name=l19 lab=xn}
C {devices/lab_pin.sym} 520 -540 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -680 0 0 {name=M5
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -680 0 0 {name=l21 lab=an}
C {devices/lab_pin.sym} 320 -710 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l23 lab=ap}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -680 0 0 {name=M6
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -680 0 0 {name=l25 lab=ap}
C {devices/lab_pin.sym} 520 -710 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 520 -650 0 1 {name=l27 lab=an}
C {devices/lab_pin.sym} 520 -680 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 -680 0 0 {name=M7
L=0.15
W=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -680 0 0 {name=l29 lab=clk}
C {devices/lab_pin.sym} 680 -710 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 680 -650 0 1 {name=l31 lab=ap}
C {devices/lab_pin.sym} 680 -680 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 -680 0 0 {name=M8
L=0.15
W=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -680 0 0 {name=l33 lab=clk}
C {devices/lab_pin.sym} 800 -710 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 800 -650 0 1 {name=l35 lab=an}
C {devices/lab_pin.sym} 800 -680 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 -540 0 0 {name=M9
L=0.15
W=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -540 0 0 {name=l37 lab=clk}
C {devices/lab_pin.sym} 680 -570 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 680 -510 0 1 {name=l39 lab=xp}
C {devices/lab_pin.sym} 680 -540 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 -540 0 0 {name=M10
L=0.15
W=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -540 0 0 {name=l41 lab=clk}
C {devices/lab_pin.sym} 800 -570 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 800 -510 0 1 {name=l43 lab=xn}
C {devices/lab_pin.sym} 800 -540 0 1 {name=l44 lab=vdd}
C {devices/capa.sym} 880 -400 0 0 {name=Cwire_ap
m=1
value=1f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 880 -430 0 1 {name=l45 lab=ap}
C {devices/lab_pin.sym} 880 -370 0 1 {name=l46 lab=vss}
C {devices/capa.sym} 960 -400 0 0 {name=Cwire_an
m=1
value=1f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 960 -430 0 1 {name=l47 lab=an}
C {devices/lab_pin.sym} 960 -370 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -800 0 0 {name=M11
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -800 0 0 {name=l49 lab=ap}
C {devices/lab_pin.sym} 1160 -830 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1160 -770 0 1 {name=l51 lab=sp}
C {devices/lab_pin.sym} 1160 -800 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -660 0 0 {name=M12
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -660 0 0 {name=l53 lab=ap}
C {devices/lab_pin.sym} 1160 -690 0 1 {name=l54 lab=sp}
C {devices/lab_pin.sym} 1160 -630 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1160 -660 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -800 0 0 {name=M13
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -800 0 0 {name=l57 lab=an}
C {devices/lab_pin.sym} 1280 -830 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1280 -770 0 1 {name=l59 lab=sn}
C {devices/lab_pin.sym} 1280 -800 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -660 0 0 {name=M14
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -660 0 0 {name=l61 lab=an}
C {devices/lab_pin.sym} 1280 -690 0 1 {name=l62 lab=sn}
C {devices/lab_pin.sym} 1280 -630 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1280 -660 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -800 0 0 {name=M15
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l65 lab=q}
C {devices/lab_pin.sym} 1420 -830 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1420 -770 0 1 {name=l67 lab=qb}
C {devices/lab_pin.sym} 1420 -800 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -660 0 0 {name=M16
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -660 0 0 {name=l69 lab=q}
C {devices/lab_pin.sym} 1420 -690 0 1 {name=l70 lab=qb}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1420 -660 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -800 0 0 {name=M17
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -800 0 0 {name=l73 lab=qb}
C {devices/lab_pin.sym} 1540 -830 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1540 -770 0 1 {name=l75 lab=q}
C {devices/lab_pin.sym} 1540 -800 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -660 0 0 {name=M18
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -660 0 0 {name=l77 lab=qb}
C {devices/lab_pin.sym} 1540 -690 0 1 {name=l78 lab=q}
C {devices/lab_pin.sym} 1540 -630 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1540 -660 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -540 0 0 {name=M19
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -540 0 0 {name=l81 lab=sp}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l82 lab=qb}
C {devices/lab_pin.sym} 1420 -510 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1420 -540 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -540 0 0 {name=M20
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -540 0 0 {name=l85 lab=sn}
C {devices/lab_pin.sym} 1540 -570 0 1 {name=l86 lab=q}
C {devices/lab_pin.sym} 1540 -510 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1540 -540 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -800 0 0 {name=M21
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 -800 0 0 {name=l89 lab=qb}
C {devices/lab_pin.sym} 1680 -830 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1680 -770 0 1 {name=l91 lab=dec}
C {devices/lab_pin.sym} 1680 -800 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -660 0 0 {name=M22
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 -660 0 0 {name=l93 lab=qb}
C {devices/lab_pin.sym} 1680 -690 0 1 {name=l94 lab=dec}
C {devices/lab_pin.sym} 1680 -630 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1680 -660 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -800 0 0 {name=M23
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -800 0 0 {name=l97 lab=q}
C {devices/lab_pin.sym} 1820 -830 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1820 -770 0 1 {name=l99 lab=decb}
C {devices/lab_pin.sym} 1820 -800 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -660 0 0 {name=M24
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -660 0 0 {name=l101 lab=q}
C {devices/lab_pin.sym} 1820 -690 0 1 {name=l102 lab=decb}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1820 -660 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 -280 0 0 {name=M25
L=1
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -280 0 0 {name=l105 lab=ap}
C {devices/lab_pin.sym} 900 -310 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 900 -250 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 900 -280 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -280 0 0 {name=M26
L=1
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -280 0 0 {name=l109 lab=an}
C {devices/lab_pin.sym} 1020 -310 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -540 0 0 {name=M27
L=0.5
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 -540 0 0 {name=l113 lab=q}
C {devices/lab_pin.sym} 1680 -570 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1680 -510 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1680 -540 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -540 0 0 {name=M28
L=0.5
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -540 0 0 {name=l117 lab=qb}
C {devices/lab_pin.sym} 1820 -570 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 1820 -510 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1820 -540 0 1 {name=l120 lab=vdd}
