v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
bias_mirror.sch    Constant-gm bias with start-up and cascode mirror
==============================================================================} 0 -1100 0 0 0.3 0.3 {}
T {Beta multiplier} 240 -960 0 0 0.3 0.3 {}
T {Reference for the tail} 840 -960 0 0 0.3 0.3 {}
T {Start-up} 1300 -960 0 0 0.3 0.3 {}
T {Long devices for matching, 2 uA a branch.} 240 -920 0 0 0.2 0.2 {}
T {K = 4. R1 (32 um of res_high_po, the preamplifier
load's type) sets about 2 uA, so gm R of the preamplifier
follows a resistor ratio.} 240 -180 0 0 0.2 0.2 {}
T {RC drops about 0.22 V at 2 uA and holds the tail
device near that drain voltage (wide swing), which
splits the tail node's headroom between the two.
MN5 and MN6 copy the preamplifier's cascode and
tail at 1/6.67 of their width.} 840 -180 0 0 0.2 0.2 {}
T {MS1 injects current into n1 while the core is dead.
MS3 turns it off once n1 rises. The three long PMOS
devices keep the pull-up near 0.2 uA.} 1300 -180 0 0 0.2 0.2 {}
C {devices/opin.sym} 40 -1000 0 0 {name=p1 lab=vbn}
C {devices/opin.sym} 40 -960 0 0 {name=p2 lab=vbc}
C {devices/iopin.sym} 40 -920 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} 40 -880 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 40 -840 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=MP1
L=2
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -800 0 0 {name=MP2
L=2
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -800 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 520 -830 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 520 -770 0 1 {name=l7 lab=n1}
C {devices/lab_pin.sym} 520 -800 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -560 0 0 {name=MN2
L=2
W=8
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l9 lab=n1}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l11 lab=ns}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 -400 0 0 {name=R1
W=0.35
L=32
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l13 lab=ns}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 300 -400 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -560 0 0 {name=MN1
L=2
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -560 0 0 {name=l16 lab=n1}
C {devices/lab_pin.sym} 520 -590 0 1 {name=l17 lab=n1}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 520 -560 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -800 0 0 {name=MP3
L=2
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -800 0 0 {name=l20 lab=vbp}
C {devices/lab_pin.sym} 920 -830 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 920 -770 0 1 {name=l22 lab=vbc}
C {devices/lab_pin.sym} 920 -800 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 920 -660 0 0 {name=RC
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 920 -690 0 1 {name=l24 lab=vbc}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l25 lab=vbn}
C {devices/lab_pin.sym} 900 -660 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -520 0 0 {name=MN5
L=1
W=9
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -520 0 0 {name=l27 lab=vbc}
C {devices/lab_pin.sym} 920 -550 0 1 {name=l28 lab=vbn}
C {devices/lab_pin.sym} 920 -490 0 1 {name=l29 lab=nx}
C {devices/lab_pin.sym} 920 -520 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MN6
L=1
W=9
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l31 lab=vbn}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l32 lab=nx}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -860 0 0 {name=MS2A
L=20
W=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -860 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1360 -890 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1360 -830 0 1 {name=l37 lab=su1}
C {devices/lab_pin.sym} 1360 -860 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -740 0 0 {name=MS2B
L=20
W=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -740 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1360 -770 0 1 {name=l40 lab=su1}
C {devices/lab_pin.sym} 1360 -710 0 1 {name=l41 lab=su2}
C {devices/lab_pin.sym} 1360 -740 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -620 0 0 {name=MS2C
L=20
W=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -620 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1360 -650 0 1 {name=l44 lab=su2}
C {devices/lab_pin.sym} 1360 -590 0 1 {name=l45 lab=st}
C {devices/lab_pin.sym} 1360 -620 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -480 0 0 {name=MS3
L=0.5
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -480 0 0 {name=l47 lab=n1}
C {devices/lab_pin.sym} 1360 -510 0 1 {name=l48 lab=st}
C {devices/lab_pin.sym} 1360 -450 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1360 -480 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -480 0 0 {name=MS1
L=1
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -480 0 0 {name=l51 lab=st}
C {devices/lab_pin.sym} 1560 -510 0 1 {name=l52 lab=vbp}
C {devices/lab_pin.sym} 1560 -450 0 1 {name=l53 lab=n1}
C {devices/lab_pin.sym} 1560 -480 0 1 {name=l54 lab=vss}
