v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
preamp.sch    Resistively loaded preamplifier with cascoded tail
==============================================================================} 0 -1000 0 0 0.3 0.3 {}
T {Input pair, isolated p-well} 300 -560 0 0 0.3 0.3 {}
T {Loads and bandwidth caps} 300 -900 0 0 0.3 0.3 {}
T {Cascoded tail} 300 -340 0 0 0.3 0.3 {}
T {W and L as printed by weilo.acm (i_f = 8, 6.7 uA a side).
The body sits on the common source in a deep n-well,
which removes the body effect from the tail headroom.} 520 -520 0 0 0.2 0.2 {}
T {92 um of 0.35 um res_high_po, about 93 kOhm. weilo.acm asks for
102 kOhm at its 90 uS, but the pair at the mirror's 13.4 uA gives
gm R = 8.1 with 93 kOhm, and the outputs sit near 1.15 V.} 640 -880 0 0 0.2 0.2 {}
T {30 fF sets the noise bandwidth (tau about 3 ns).} 640 -760 0 0 0.2 0.2 {}
T {i_f near 1 at 13.4 uA, 6.67 times the
reference device in bias_mirror.} 520 -280 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 -920 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 40 -880 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 120 -840 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 120 -800 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} 40 -760 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} 40 -720 0 0 {name=p6 lab=vbc}
C {devices/iopin.sym} 40 -680 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 40 -640 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 -480 0 0 {name=M1
L=0.5
W=1.95
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -480 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 360 -510 0 1 {name=l2 lab=outn}
C {devices/lab_pin.sym} 360 -450 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 360 -480 0 1 {name=l4 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 460 -480 0 0 {name=M2
L=0.5
W=1.95
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -480 0 0 {name=l5 lab=inn}
C {devices/lab_pin.sym} 480 -510 0 1 {name=l6 lab=outp}
C {devices/lab_pin.sym} 480 -450 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 480 -480 0 1 {name=l8 lab=tail}
C {sky130_fd_pr/res_high_po.sym} 340 -820 0 0 {name=R1
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 340 -850 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 340 -790 0 1 {name=l10 lab=outn}
C {devices/lab_pin.sym} 320 -820 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 -820 0 0 {name=R2
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 460 -850 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 460 -790 0 1 {name=l13 lab=outp}
C {devices/lab_pin.sym} 440 -820 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -700 0 0 {name=C1 model=cap_mim_m3_1 W=3.75 L=3.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -730 0 1 {name=l15 lab=outn}
C {devices/lab_pin.sym} 560 -670 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -700 0 0 {name=C2 model=cap_mim_m3_1 W=3.75 L=3.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -730 0 1 {name=l17 lab=outp}
C {devices/lab_pin.sym} 640 -670 0 1 {name=l18 lab=vss}
C {devices/capa.sym} 720 -700 0 0 {name=Cwire_outn
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l19 lab=outn}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l20 lab=vss}
C {devices/capa.sym} 800 -700 0 0 {name=Cwire_outp
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 800 -730 0 1 {name=l21 lab=outp}
C {devices/lab_pin.sym} 800 -670 0 1 {name=l22 lab=vss}
C {devices/capa.sym} 880 -700 0 0 {name=Cwire_tail
m=1
value=3f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 880 -730 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 880 -670 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=M3
L=1
W=60
nf=6
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l25 lab=vbc}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l26 lab=tail}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l27 lab=mid}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=M4
L=1
W=60
nf=6
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l29 lab=vbn}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l30 lab=mid}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l32 lab=vss}
