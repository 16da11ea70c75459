v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cdac_array.sch    One side of the binary MIM array} -200 -700 0 0 0.25 0.25 {}
C {iopin.sym} -180 -640 0 0 {name=p1 lab=top}
C {ipin.sym} -180 -615 0 0 {name=p2 lab=vin}
C {ipin.sym} -180 -590 0 0 {name=p3 lab=samp}
C {iopin.sym} -180 -565 0 0 {name=p4 lab=b8}
C {iopin.sym} -180 -540 0 0 {name=p5 lab=b7}
C {iopin.sym} -180 -515 0 0 {name=p6 lab=b6}
C {iopin.sym} -180 -490 0 0 {name=p7 lab=b5}
C {iopin.sym} -180 -465 0 0 {name=p8 lab=b4}
C {iopin.sym} -180 -440 0 0 {name=p9 lab=b3}
C {iopin.sym} -180 -415 0 0 {name=p10 lab=b2}
C {iopin.sym} -180 -390 0 0 {name=p11 lab=b1}
C {iopin.sym} -180 -365 0 0 {name=p12 lab=b0}
C {iopin.sym} -180 -340 0 0 {name=p13 lab=bt}
C {iopin.sym} -180 -315 0 0 {name=p14 lab=t8_2}
C {iopin.sym} -180 -290 0 0 {name=p15 lab=t8_1}
C {iopin.sym} -180 -265 0 0 {name=p16 lab=t8_0}
C {iopin.sym} -180 -240 0 0 {name=p17 lab=t7_2}
C {iopin.sym} -180 -215 0 0 {name=p18 lab=t7_1}
C {iopin.sym} -180 -190 0 0 {name=p19 lab=t7_0}
C {iopin.sym} -180 -165 0 0 {name=p20 lab=g8}
C {iopin.sym} -180 -140 0 0 {name=p21 lab=g7}
C {iopin.sym} -180 -115 0 0 {name=p22 lab=vdd}
C {iopin.sym} -180 -90 0 0 {name=p23 lab=vss}
T {Cu is 5 x 5 um (53.0 fF at tt). Each binary capacitor is one instance with MF = m = its unit count.} 100 -650 0 0 0.25 0.25 {}
T {The 256 and 128 Cu capacitors are main + filler + gain unit + the Cu/4 trim,} 100 -620 0 0 0.25 0.25 {}
T {so that trim code 100 gives exactly their binary weight at tt.} 100 -595 0 0 0.25 0.25 {}
T {256 Cu capacitor and its trims} 100 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -400 0 0 {name=C8 model=cap_mim_m3_1 W=5 L=5 MF=253 spiceprefix=X}
C {lab_pin.sym} 200 -430 0 0 {name=l24 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 -370 0 0 {name=l25 sig_type=std_logic lab=b8}
T {253 Cu} 270 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -400 0 0 {name=C8F model=cap_mim_m3_1 W=5 L=5.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -430 0 0 {name=l26 sig_type=std_logic lab=top}
C {lab_pin.sym} 500 -370 0 0 {name=l27 sig_type=std_logic lab=b8}
T {filler, 3 Cu less gain unit and Cu/4} 570 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -400 0 0 {name=C8G model=cap_mim_m3_1 W=5 L=8.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -430 0 0 {name=l28 sig_type=std_logic lab=top}
C {lab_pin.sym} 800 -370 0 0 {name=l29 sig_type=std_logic lab=g8}
T {gain unit, centres the residual gain error over the corners} 870 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -400 0 0 {name=C8T2 model=cap_mim_m3_1 W=2.42 L=2.42 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -430 0 0 {name=l30 sig_type=std_logic lab=top}
C {lab_pin.sym} 1100 -370 0 0 {name=l31 sig_type=std_logic lab=t8_2}
T {Cu/4} 1170 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -400 0 0 {name=C8T1 model=cap_mim_m3_1 W=1.67 L=1.67 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 0 {name=l32 sig_type=std_logic lab=top}
C {lab_pin.sym} 1300 -370 0 0 {name=l33 sig_type=std_logic lab=t8_1}
T {Cu/8} 1370 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -400 0 0 {name=C8T0 model=cap_mim_m3_1 W=1.14 L=1.14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -430 0 0 {name=l34 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 -370 0 0 {name=l35 sig_type=std_logic lab=t8_0}
T {Cu/16} 1570 -370 0 0 0.25 0.25 {}
T {128 Cu capacitor and its trims} 100 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -150 0 0 {name=C7 model=cap_mim_m3_1 W=5 L=5 MF=125 spiceprefix=X}
C {lab_pin.sym} 200 -180 0 0 {name=l36 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 -120 0 0 {name=l37 sig_type=std_logic lab=b7}
T {125 Cu} 270 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -150 0 0 {name=C7F model=cap_mim_m3_1 W=5 L=5.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -180 0 0 {name=l38 sig_type=std_logic lab=top}
C {lab_pin.sym} 500 -120 0 0 {name=l39 sig_type=std_logic lab=b7}
T {filler} 570 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -150 0 0 {name=C7G model=cap_mim_m3_1 W=5 L=8.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -180 0 0 {name=l40 sig_type=std_logic lab=top}
C {lab_pin.sym} 800 -120 0 0 {name=l41 sig_type=std_logic lab=g7}
T {gain unit} 870 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -150 0 0 {name=C7T2 model=cap_mim_m3_1 W=2.42 L=2.42 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -180 0 0 {name=l42 sig_type=std_logic lab=top}
C {lab_pin.sym} 1100 -120 0 0 {name=l43 sig_type=std_logic lab=t7_2}
T {Cu/4} 1170 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -150 0 0 {name=C7T1 model=cap_mim_m3_1 W=1.67 L=1.67 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -180 0 0 {name=l44 sig_type=std_logic lab=top}
C {lab_pin.sym} 1300 -120 0 0 {name=l45 sig_type=std_logic lab=t7_1}
T {Cu/8} 1370 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -150 0 0 {name=C7T0 model=cap_mim_m3_1 W=1.14 L=1.14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -180 0 0 {name=l46 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 -120 0 0 {name=l47 sig_type=std_logic lab=t7_0}
T {Cu/16} 1570 -120 0 0 0.25 0.25 {}
T {binary capacitors and termination} 100 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C6 model=cap_mim_m3_1 W=5 L=5 MF=64 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l48 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 130 0 0 {name=l49 sig_type=std_logic lab=b6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=C5 model=cap_mim_m3_1 W=5 L=5 MF=32 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l50 sig_type=std_logic lab=top}
C {lab_pin.sym} 400 130 0 0 {name=l51 sig_type=std_logic lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=16 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l52 sig_type=std_logic lab=top}
C {lab_pin.sym} 600 130 0 0 {name=l53 sig_type=std_logic lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=8 spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l54 sig_type=std_logic lab=top}
C {lab_pin.sym} 800 130 0 0 {name=l55 sig_type=std_logic lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=4 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l56 sig_type=std_logic lab=top}
C {lab_pin.sym} 1000 130 0 0 {name=l57 sig_type=std_logic lab=b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {lab_pin.sym} 1200 70 0 0 {name=l58 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 130 0 0 {name=l59 sig_type=std_logic lab=b1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 100 0 0 {name=C0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l60 sig_type=std_logic lab=top}
C {lab_pin.sym} 1400 130 0 0 {name=l61 sig_type=std_logic lab=b0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 100 0 0 {name=CT model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 70 0 0 {name=l62 sig_type=std_logic lab=top}
C {lab_pin.sym} 1600 130 0 0 {name=l63 sig_type=std_logic lab=bt}
T {estimated wire loads: top-plate routing, and 0.85 fF a unit plus 5 fF on each bottom plate} 100 220 0 0 0.25 0.25 {}
C {capa.sym} 200 320 0 0 {name=Cwire_top
m=1
value=40f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 200 290 0 0 {name=l64 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 350 0 0 {name=l65 sig_type=std_logic lab=vss}
T {top-plate routing} 240 350 0 0 0.25 0.25 {}
C {capa.sym} 400 320 0 0 {name=Cwire_b8
m=1
value=223f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 400 290 0 0 {name=l66 sig_type=std_logic lab=b8}
C {lab_pin.sym} 400 350 0 0 {name=l67 sig_type=std_logic lab=vss}
C {capa.sym} 500 320 0 0 {name=Cwire_b7
m=1
value=114f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 500 290 0 0 {name=l68 sig_type=std_logic lab=b7}
C {lab_pin.sym} 500 350 0 0 {name=l69 sig_type=std_logic lab=vss}
C {capa.sym} 600 320 0 0 {name=Cwire_b6
m=1
value=59f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 600 290 0 0 {name=l70 sig_type=std_logic lab=b6}
C {lab_pin.sym} 600 350 0 0 {name=l71 sig_type=std_logic lab=vss}
C {capa.sym} 700 320 0 0 {name=Cwire_b5
m=1
value=32f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 700 290 0 0 {name=l72 sig_type=std_logic lab=b5}
C {lab_pin.sym} 700 350 0 0 {name=l73 sig_type=std_logic lab=vss}
C {capa.sym} 800 320 0 0 {name=Cwire_b4
m=1
value=19f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 800 290 0 0 {name=l74 sig_type=std_logic lab=b4}
C {lab_pin.sym} 800 350 0 0 {name=l75 sig_type=std_logic lab=vss}
C {capa.sym} 900 320 0 0 {name=Cwire_b3
m=1
value=12f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 900 290 0 0 {name=l76 sig_type=std_logic lab=b3}
C {lab_pin.sym} 900 350 0 0 {name=l77 sig_type=std_logic lab=vss}
C {capa.sym} 1000 320 0 0 {name=Cwire_b2
m=1
value=8.4f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1000 290 0 0 {name=l78 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1000 350 0 0 {name=l79 sig_type=std_logic lab=vss}
C {capa.sym} 1100 320 0 0 {name=Cwire_b1
m=1
value=6.7f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1100 290 0 0 {name=l80 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1100 350 0 0 {name=l81 sig_type=std_logic lab=vss}
C {capa.sym} 1200 320 0 0 {name=Cwire_b0
m=1
value=5.9f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1200 290 0 0 {name=l82 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1200 350 0 0 {name=l83 sig_type=std_logic lab=vss}
C {capa.sym} 1300 320 0 0 {name=Cwire_bt
m=1
value=5.9f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1300 290 0 0 {name=l84 sig_type=std_logic lab=bt}
C {lab_pin.sym} 1300 350 0 0 {name=l85 sig_type=std_logic lab=vss}
C {capa.sym} 1400 320 0 0 {name=Cwire_g8
m=1
value=6.1f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1400 290 0 0 {name=l86 sig_type=std_logic lab=g8}
C {lab_pin.sym} 1400 350 0 0 {name=l87 sig_type=std_logic lab=vss}
C {capa.sym} 1500 320 0 0 {name=Cwire_g7
m=1
value=6.1f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1500 290 0 0 {name=l88 sig_type=std_logic lab=g7}
C {lab_pin.sym} 1500 350 0 0 {name=l89 sig_type=std_logic lab=vss}
C {capa.sym} 1600 320 0 0 {name=Cwire_t8_2
m=1
value=5.2f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1600 290 0 0 {name=l90 sig_type=std_logic lab=t8_2}
C {lab_pin.sym} 1600 350 0 0 {name=l91 sig_type=std_logic lab=vss}
C {capa.sym} 1700 320 0 0 {name=Cwire_t8_1
m=1
value=5.1f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1700 290 0 0 {name=l92 sig_type=std_logic lab=t8_1}
C {lab_pin.sym} 1700 350 0 0 {name=l93 sig_type=std_logic lab=vss}
C {capa.sym} 1800 320 0 0 {name=Cwire_t8_0
m=1
value=5.1f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1800 290 0 0 {name=l94 sig_type=std_logic lab=t8_0}
C {lab_pin.sym} 1800 350 0 0 {name=l95 sig_type=std_logic lab=vss}
C {capa.sym} 1900 320 0 0 {name=Cwire_t7_2
m=1
value=5.2f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1900 290 0 0 {name=l96 sig_type=std_logic lab=t7_2}
C {lab_pin.sym} 1900 350 0 0 {name=l97 sig_type=std_logic lab=vss}
C {capa.sym} 2000 320 0 0 {name=Cwire_t7_1
m=1
value=5.1f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 2000 290 0 0 {name=l98 sig_type=std_logic lab=t7_1}
C {lab_pin.sym} 2000 350 0 0 {name=l99 sig_type=std_logic lab=vss}
C {capa.sym} 2100 320 0 0 {name=Cwire_t7_0
m=1
value=5.1f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 2100 290 0 0 {name=l100 sig_type=std_logic lab=t7_0}
C {lab_pin.sym} 2100 350 0 0 {name=l101 sig_type=std_logic lab=vss}
T {gain-unit input switches and their gate inverters} 100 450 0 0 0.25 0.25 {}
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
