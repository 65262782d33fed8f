v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=RST}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=TRIM0}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=TRIM1}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=TRIM2}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=TRIM3}
C {devices/ipin.sym} -200 280 0 0 {name=p8 lab=TRIM4}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=TRIM5}
C {devices/iopin.sym} -200 360 0 0 {name=p10 lab=INTE}
C {devices/iopin.sym} -200 400 0 0 {name=p11 lab=INTL}
C {devices/iopin.sym} -200 440 0 0 {name=p12 lab=VRST}
C {devices/ipin.sym} -200 480 0 0 {name=p13 lab=VDAC}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1
W=1
L=0.15
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 220 230 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 200 0 0 {name=l3 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {RST inverter} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 200 0 0 {name=M2
W=2
L=0.15
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 170 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 230 0 0 {name=l6 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 600 200 0 0 {name=l7 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 640 200 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {RST inverter} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MS0
W=0.9
L=20
nf=1
mult=1
ad=0.261
as=0.261
pd=2.38
ps=2.38
nrd=0.3222 nrs=0.3222
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l9 sig_type=std_logic lab=k0}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l11 sig_type=std_logic lab=VDAC}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {bit 0 sink, 1 unit, the same cell as the replica in the bias} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 200 0 0 {name=ML0
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 170 0 0 {name=l13 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 1480 230 0 0 {name=l14 sig_type=std_logic lab=k0}
C {devices/lab_pin.sym} 1440 200 0 0 {name=l15 sig_type=std_logic lab=gl0}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {steers bit 0 to the late side. Each steering switch runs saturated with its gate at VRST, so it cascodes its sink and keeps the sink node off ml and me} 1520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 200 0 0 {name=ME0
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 170 0 0 {name=l17 sig_type=std_logic lab=me}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l18 sig_type=std_logic lab=k0}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l19 sig_type=std_logic lab=ge0}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {steers bit 0 to the early side} 1940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=MN0
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 430 0 0 {name=l21 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 220 490 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 460 0 0 {name=l23 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 220 460 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {TRIM0 inverter} 260 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 460 0 0 {name=MP0
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 430 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 490 0 0 {name=l26 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 600 460 0 0 {name=l27 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 640 460 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {TRIM0 inverter} 680 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 460 0 0 {name=MS1
W=0.9
L=20
nf=1
mult=2
ad=0.261
as=0.261
pd=2.38
ps=2.38
nrd=0.3222 nrs=0.3222
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l29 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 1060 490 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 460 0 0 {name=l31 sig_type=std_logic lab=VDAC}
C {devices/lab_pin.sym} 1060 460 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {bit 1 sink, 2 units} 1100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 460 0 0 {name=ML1
W=0.42
L=0.15
nf=1
mult=2
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 430 0 0 {name=l33 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 1480 490 0 0 {name=l34 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 1440 460 0 0 {name=l35 sig_type=std_logic lab=gl1}
C {devices/lab_pin.sym} 1480 460 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {steers bit 1 to the late side} 1520 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 460 0 0 {name=ME1
W=0.42
L=0.15
nf=1
mult=2
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 430 0 0 {name=l37 sig_type=std_logic lab=me}
C {devices/lab_pin.sym} 1900 490 0 0 {name=l38 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 1860 460 0 0 {name=l39 sig_type=std_logic lab=ge1}
C {devices/lab_pin.sym} 1900 460 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {steers bit 1 to the early side} 1940 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MN1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 690 0 0 {name=l41 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 220 750 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 720 0 0 {name=l43 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 220 720 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {TRIM1 inverter} 260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 720 0 0 {name=MP1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 690 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 750 0 0 {name=l46 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 600 720 0 0 {name=l47 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 640 720 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {TRIM1 inverter} 680 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 720 0 0 {name=MS2
W=0.9
L=20
nf=1
mult=4
ad=0.261
as=0.261
pd=2.38
ps=2.38
nrd=0.3222 nrs=0.3222
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l49 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l51 sig_type=std_logic lab=VDAC}
C {devices/lab_pin.sym} 1060 720 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {bit 2 sink, 4 units} 1100 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 720 0 0 {name=ML2
W=0.42
L=0.15
nf=1
mult=4
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 690 0 0 {name=l53 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l54 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 1440 720 0 0 {name=l55 sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 1480 720 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {steers bit 2 to the late side} 1520 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 720 0 0 {name=ME2
W=0.42
L=0.15
nf=1
mult=4
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 690 0 0 {name=l57 sig_type=std_logic lab=me}
C {devices/lab_pin.sym} 1900 750 0 0 {name=l58 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 1860 720 0 0 {name=l59 sig_type=std_logic lab=ge2}
C {devices/lab_pin.sym} 1900 720 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {steers bit 2 to the early side} 1940 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 980 0 0 {name=MN2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 950 0 0 {name=l61 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 980 0 0 {name=l63 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 220 980 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {TRIM2 inverter} 260 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 980 0 0 {name=MP2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 950 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 1010 0 0 {name=l66 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 600 980 0 0 {name=l67 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 640 980 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {TRIM2 inverter} 680 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 980 0 0 {name=MS3
W=0.9
L=20
nf=1
mult=8
ad=0.261
as=0.261
pd=2.38
ps=2.38
nrd=0.3222 nrs=0.3222
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l69 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 1060 1010 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 980 0 0 {name=l71 sig_type=std_logic lab=VDAC}
C {devices/lab_pin.sym} 1060 980 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {bit 3 sink, 8 units} 1100 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 980 0 0 {name=ML3
W=0.42
L=0.15
nf=1
mult=8
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 950 0 0 {name=l73 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 1480 1010 0 0 {name=l74 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 1440 980 0 0 {name=l75 sig_type=std_logic lab=gl3}
C {devices/lab_pin.sym} 1480 980 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {steers bit 3 to the late side} 1520 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 980 0 0 {name=ME3
W=0.42
L=0.15
nf=1
mult=8
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 950 0 0 {name=l77 sig_type=std_logic lab=me}
C {devices/lab_pin.sym} 1900 1010 0 0 {name=l78 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 1860 980 0 0 {name=l79 sig_type=std_logic lab=ge3}
C {devices/lab_pin.sym} 1900 980 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {steers bit 3 to the early side} 1940 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1240 0 0 {name=MN3
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1210 0 0 {name=l81 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1240 0 0 {name=l83 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 220 1240 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {TRIM3 inverter} 260 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1240 0 0 {name=MP3
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1210 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 1270 0 0 {name=l86 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 600 1240 0 0 {name=l87 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 640 1240 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {TRIM3 inverter} 680 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1240 0 0 {name=MS4
W=0.9
L=20
nf=1
mult=16
ad=0.261
as=0.261
pd=2.38
ps=2.38
nrd=0.3222 nrs=0.3222
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1210 0 0 {name=l89 sig_type=std_logic lab=k4}
C {devices/lab_pin.sym} 1060 1270 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1240 0 0 {name=l91 sig_type=std_logic lab=VDAC}
C {devices/lab_pin.sym} 1060 1240 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {bit 4 sink, 16 units} 1100 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 1240 0 0 {name=ML4
W=0.42
L=0.15
nf=1
mult=16
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 1210 0 0 {name=l93 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 1480 1270 0 0 {name=l94 sig_type=std_logic lab=k4}
C {devices/lab_pin.sym} 1440 1240 0 0 {name=l95 sig_type=std_logic lab=gl4}
C {devices/lab_pin.sym} 1480 1240 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {steers bit 4 to the late side} 1520 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 1240 0 0 {name=ME4
W=0.42
L=0.15
nf=1
mult=16
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 1210 0 0 {name=l97 sig_type=std_logic lab=me}
C {devices/lab_pin.sym} 1900 1270 0 0 {name=l98 sig_type=std_logic lab=k4}
C {devices/lab_pin.sym} 1860 1240 0 0 {name=l99 sig_type=std_logic lab=ge4}
C {devices/lab_pin.sym} 1900 1240 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {steers bit 4 to the early side} 1940 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MN4
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l101 sig_type=std_logic lab=tb4}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l103 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {TRIM4 inverter} 260 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1500 0 0 {name=MP4
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1470 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 1530 0 0 {name=l106 sig_type=std_logic lab=tb4}
C {devices/lab_pin.sym} 600 1500 0 0 {name=l107 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 640 1500 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {TRIM4 inverter} 680 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1500 0 0 {name=MS5
W=0.9
L=20
nf=1
mult=32
ad=0.261
as=0.261
pd=2.38
ps=2.38
nrd=0.3222 nrs=0.3222
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l109 sig_type=std_logic lab=k5}
C {devices/lab_pin.sym} 1060 1530 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l111 sig_type=std_logic lab=VDAC}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {bit 5 sink, 32 units} 1100 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 1500 0 0 {name=ML5
W=0.42
L=0.15
nf=1
mult=32
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 1470 0 0 {name=l113 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 1480 1530 0 0 {name=l114 sig_type=std_logic lab=k5}
C {devices/lab_pin.sym} 1440 1500 0 0 {name=l115 sig_type=std_logic lab=gl5}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {steers bit 5 to the late side} 1520 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 1500 0 0 {name=ME5
W=0.42
L=0.15
nf=1
mult=32
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 1470 0 0 {name=l117 sig_type=std_logic lab=me}
C {devices/lab_pin.sym} 1900 1530 0 0 {name=l118 sig_type=std_logic lab=k5}
C {devices/lab_pin.sym} 1860 1500 0 0 {name=l119 sig_type=std_logic lab=ge5}
C {devices/lab_pin.sym} 1900 1500 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {steers bit 5 to the early side} 1940 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1760 0 0 {name=MN5
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l121 sig_type=std_logic lab=tb5}
C {devices/lab_pin.sym} 220 1790 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1760 0 0 {name=l123 sig_type=std_logic lab=TRIM5}
C {devices/lab_pin.sym} 220 1760 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {TRIM5 inverter} 260 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1760 0 0 {name=MP5
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1730 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 1790 0 0 {name=l126 sig_type=std_logic lab=tb5}
C {devices/lab_pin.sym} 600 1760 0 0 {name=l127 sig_type=std_logic lab=TRIM5}
C {devices/lab_pin.sym} 640 1760 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {TRIM5 inverter} 680 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1760 0 0 {name=MAL
W=1
L=0.15
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1730 0 0 {name=l129 sig_type=std_logic lab=INTL}
C {devices/lab_pin.sym} 1060 1790 0 0 {name=l130 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 1020 1760 0 0 {name=l131 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1060 1760 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {pass, conducts outside RST} 1100 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 1760 0 0 {name=MBL
W=4
L=0.35
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 1730 0 0 {name=l133 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 1480 1790 0 0 {name=l134 sig_type=std_logic lab=INTL}
C {devices/lab_pin.sym} 1440 1760 0 0 {name=l135 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1480 1760 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {pass, 4 um so that ml and me settle inside the 0.25 ns from the late closing to the read-out} 1520 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 1760 0 0 {name=MCL
W=1
L=0.15
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 1730 0 0 {name=l137 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 1900 1790 0 0 {name=l138 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 1860 1760 0 0 {name=l139 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1900 1760 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {diverts to VRST during RST} 1940 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2020 0 0 {name=MDL
W=1
L=0.35
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1990 0 0 {name=l141 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 220 2050 0 0 {name=l142 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 180 2020 0 0 {name=l143 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 220 2020 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {diverts to VRST during RST} 260 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 2020 0 0 {name=MAE
W=1
L=0.15
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1990 0 0 {name=l145 sig_type=std_logic lab=INTE}
C {devices/lab_pin.sym} 640 2050 0 0 {name=l146 sig_type=std_logic lab=me}
C {devices/lab_pin.sym} 600 2020 0 0 {name=l147 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 640 2020 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {pass, conducts outside RST} 680 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2020 0 0 {name=MBE
W=4
L=0.35
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1990 0 0 {name=l149 sig_type=std_logic lab=me}
C {devices/lab_pin.sym} 1060 2050 0 0 {name=l150 sig_type=std_logic lab=INTE}
C {devices/lab_pin.sym} 1020 2020 0 0 {name=l151 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1060 2020 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {pass, 4 um so that ml and me settle inside the 0.25 ns from the late closing to the read-out} 1100 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 2020 0 0 {name=MCE
W=1
L=0.15
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 1990 0 0 {name=l153 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 1480 2050 0 0 {name=l154 sig_type=std_logic lab=me}
C {devices/lab_pin.sym} 1440 2020 0 0 {name=l155 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1480 2020 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {diverts to VRST during RST} 1520 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 2020 0 0 {name=MDE
W=1
L=0.35
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 1990 0 0 {name=l157 sig_type=std_logic lab=me}
C {devices/lab_pin.sym} 1900 2050 0 0 {name=l158 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 1860 2020 0 0 {name=l159 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1900 2020 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {diverts to VRST during RST} 1940 2060 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 2280 0 0 {name=cw_ml
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 2250 0 0 {name=l161 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 200 2310 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {late summing node} 230 2320 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 2280 0 0 {name=cw_me
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 620 2250 0 0 {name=l163 sig_type=std_logic lab=me}
C {devices/lab_pin.sym} 620 2310 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {early summing node} 650 2320 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 2280 0 0 {name=cw_vdac
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 2250 0 0 {name=l165 sig_type=std_logic lab=VDAC}
C {devices/lab_pin.sym} 1040 2310 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {DAC gate line} 1070 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2200 0 0 {name=MSF
L=20
W=0.9
nf=1
mult=1
ad=0.261
as=0.261
pd=2.38
ps=2.38
nrd=0.3222 nrs=0.3222
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2170 0 0 {name=l_MSF_120_2170 sig_type=std_logic lab=kf}
C {devices/lab_pin.sym} 80 2200 0 0 {name=l_MSF_80_2200 sig_type=std_logic lab=VDAC}
C {devices/lab_pin.sym} 120 2230 0 0 {name=l_MSF_120_2230 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 2200 0 0 {name=l_MSF_120_2200 sig_type=std_logic lab=VSS}
T {fixed one-unit sink on the early side, centres the trim range on the systematic early-late difference of the drawn core at mid-scale} 140 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2200 0 0 {name=MLF
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 2170 0 0 {name=l_MLF_540_2170 sig_type=std_logic lab=me}
C {devices/lab_pin.sym} 500 2200 0 0 {name=l_MLF_500_2200 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 540 2230 0 0 {name=l_MLF_540_2230 sig_type=std_logic lab=kf}
C {devices/lab_pin.sym} 540 2200 0 0 {name=l_MLF_540_2200 sig_type=std_logic lab=VSS}
T {always steered early, gate at VRST like a set bit} 560 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2500 0 0 {name=MNGL0
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2470 0 0 {name=l_MNGL0_t sig_type=std_logic lab=gl0}
C {devices/lab_pin.sym} 180 2500 0 0 {name=l_MNGL0_g sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 220 2530 0 0 {name=l_MNGL0_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 2500 0 0 {name=l_MNGL0_w sig_type=std_logic lab=VSS}
T {bit 0 late gate driver, swings to VRST} 240 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 2500 0 0 {name=MPGL0
W=0.42
L=0.35
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 2470 0 0 {name=l_MPGL0_t sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 600 2500 0 0 {name=l_MPGL0_g sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 640 2530 0 0 {name=l_MPGL0_b sig_type=std_logic lab=gl0}
C {devices/lab_pin.sym} 640 2500 0 0 {name=l_MPGL0_w sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2500 0 0 {name=MNGE0
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 2470 0 0 {name=l_MNGE0_t sig_type=std_logic lab=ge0}
C {devices/lab_pin.sym} 1020 2500 0 0 {name=l_MNGE0_g sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1060 2530 0 0 {name=l_MNGE0_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 2500 0 0 {name=l_MNGE0_w sig_type=std_logic lab=VSS}
T {bit 0 early gate driver, swings to VRST} 1080 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 2500 0 0 {name=MPGE0
W=0.42
L=0.35
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 2470 0 0 {name=l_MPGE0_t sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 1440 2500 0 0 {name=l_MPGE0_g sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1480 2530 0 0 {name=l_MPGE0_b sig_type=std_logic lab=ge0}
C {devices/lab_pin.sym} 1480 2500 0 0 {name=l_MPGE0_w sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 2760 0 0 {name=MNGL1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2730 0 0 {name=l_MNGL1_t sig_type=std_logic lab=gl1}
C {devices/lab_pin.sym} 180 2760 0 0 {name=l_MNGL1_g sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 220 2790 0 0 {name=l_MNGL1_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 2760 0 0 {name=l_MNGL1_w sig_type=std_logic lab=VSS}
T {bit 1 late gate driver, swings to VRST} 240 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 2760 0 0 {name=MPGL1
W=0.42
L=0.35
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 2730 0 0 {name=l_MPGL1_t sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 600 2760 0 0 {name=l_MPGL1_g sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 640 2790 0 0 {name=l_MPGL1_b sig_type=std_logic lab=gl1}
C {devices/lab_pin.sym} 640 2760 0 0 {name=l_MPGL1_w sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2760 0 0 {name=MNGE1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 2730 0 0 {name=l_MNGE1_t sig_type=std_logic lab=ge1}
C {devices/lab_pin.sym} 1020 2760 0 0 {name=l_MNGE1_g sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1060 2790 0 0 {name=l_MNGE1_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 2760 0 0 {name=l_MNGE1_w sig_type=std_logic lab=VSS}
T {bit 1 early gate driver, swings to VRST} 1080 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 2760 0 0 {name=MPGE1
W=0.42
L=0.35
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 2730 0 0 {name=l_MPGE1_t sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 1440 2760 0 0 {name=l_MPGE1_g sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1480 2790 0 0 {name=l_MPGE1_b sig_type=std_logic lab=ge1}
C {devices/lab_pin.sym} 1480 2760 0 0 {name=l_MPGE1_w sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 3020 0 0 {name=MNGL2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2990 0 0 {name=l_MNGL2_t sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 180 3020 0 0 {name=l_MNGL2_g sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 220 3050 0 0 {name=l_MNGL2_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 3020 0 0 {name=l_MNGL2_w sig_type=std_logic lab=VSS}
T {bit 2 late gate driver, swings to VRST} 240 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 3020 0 0 {name=MPGL2
W=0.42
L=0.35
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 2990 0 0 {name=l_MPGL2_t sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 600 3020 0 0 {name=l_MPGL2_g sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 640 3050 0 0 {name=l_MPGL2_b sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 640 3020 0 0 {name=l_MPGL2_w sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3020 0 0 {name=MNGE2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 2990 0 0 {name=l_MNGE2_t sig_type=std_logic lab=ge2}
C {devices/lab_pin.sym} 1020 3020 0 0 {name=l_MNGE2_g sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1060 3050 0 0 {name=l_MNGE2_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 3020 0 0 {name=l_MNGE2_w sig_type=std_logic lab=VSS}
T {bit 2 early gate driver, swings to VRST} 1080 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 3020 0 0 {name=MPGE2
W=0.42
L=0.35
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 2990 0 0 {name=l_MPGE2_t sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 1440 3020 0 0 {name=l_MPGE2_g sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1480 3050 0 0 {name=l_MPGE2_b sig_type=std_logic lab=ge2}
C {devices/lab_pin.sym} 1480 3020 0 0 {name=l_MPGE2_w sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 3280 0 0 {name=MNGL3
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 3250 0 0 {name=l_MNGL3_t sig_type=std_logic lab=gl3}
C {devices/lab_pin.sym} 180 3280 0 0 {name=l_MNGL3_g sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 220 3310 0 0 {name=l_MNGL3_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 3280 0 0 {name=l_MNGL3_w sig_type=std_logic lab=VSS}
T {bit 3 late gate driver, swings to VRST} 240 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 3280 0 0 {name=MPGL3
W=0.42
L=0.35
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 3250 0 0 {name=l_MPGL3_t sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 600 3280 0 0 {name=l_MPGL3_g sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 640 3310 0 0 {name=l_MPGL3_b sig_type=std_logic lab=gl3}
C {devices/lab_pin.sym} 640 3280 0 0 {name=l_MPGL3_w sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3280 0 0 {name=MNGE3
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 3250 0 0 {name=l_MNGE3_t sig_type=std_logic lab=ge3}
C {devices/lab_pin.sym} 1020 3280 0 0 {name=l_MNGE3_g sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 1060 3310 0 0 {name=l_MNGE3_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 3280 0 0 {name=l_MNGE3_w sig_type=std_logic lab=VSS}
T {bit 3 early gate driver, swings to VRST} 1080 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 3280 0 0 {name=MPGE3
W=0.42
L=0.35
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 3250 0 0 {name=l_MPGE3_t sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 1440 3280 0 0 {name=l_MPGE3_g sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 1480 3310 0 0 {name=l_MPGE3_b sig_type=std_logic lab=ge3}
C {devices/lab_pin.sym} 1480 3280 0 0 {name=l_MPGE3_w sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 3540 0 0 {name=MNGL4
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 3510 0 0 {name=l_MNGL4_t sig_type=std_logic lab=gl4}
C {devices/lab_pin.sym} 180 3540 0 0 {name=l_MNGL4_g sig_type=std_logic lab=tb4}
C {devices/lab_pin.sym} 220 3570 0 0 {name=l_MNGL4_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 3540 0 0 {name=l_MNGL4_w sig_type=std_logic lab=VSS}
T {bit 4 late gate driver, swings to VRST} 240 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 3540 0 0 {name=MPGL4
W=0.42
L=0.35
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 3510 0 0 {name=l_MPGL4_t sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 600 3540 0 0 {name=l_MPGL4_g sig_type=std_logic lab=tb4}
C {devices/lab_pin.sym} 640 3570 0 0 {name=l_MPGL4_b sig_type=std_logic lab=gl4}
C {devices/lab_pin.sym} 640 3540 0 0 {name=l_MPGL4_w sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3540 0 0 {name=MNGE4
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 3510 0 0 {name=l_MNGE4_t sig_type=std_logic lab=ge4}
C {devices/lab_pin.sym} 1020 3540 0 0 {name=l_MNGE4_g sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 1060 3570 0 0 {name=l_MNGE4_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 3540 0 0 {name=l_MNGE4_w sig_type=std_logic lab=VSS}
T {bit 4 early gate driver, swings to VRST} 1080 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 3540 0 0 {name=MPGE4
W=0.42
L=0.35
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 3510 0 0 {name=l_MPGE4_t sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 1440 3540 0 0 {name=l_MPGE4_g sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 1480 3570 0 0 {name=l_MPGE4_b sig_type=std_logic lab=ge4}
C {devices/lab_pin.sym} 1480 3540 0 0 {name=l_MPGE4_w sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 3800 0 0 {name=MNGL5
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 3770 0 0 {name=l_MNGL5_t sig_type=std_logic lab=gl5}
C {devices/lab_pin.sym} 180 3800 0 0 {name=l_MNGL5_g sig_type=std_logic lab=tb5}
C {devices/lab_pin.sym} 220 3830 0 0 {name=l_MNGL5_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 3800 0 0 {name=l_MNGL5_w sig_type=std_logic lab=VSS}
T {bit 5 late gate driver, swings to VRST} 240 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 3800 0 0 {name=MPGL5
W=0.42
L=0.35
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 3770 0 0 {name=l_MPGL5_t sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 600 3800 0 0 {name=l_MPGL5_g sig_type=std_logic lab=tb5}
C {devices/lab_pin.sym} 640 3830 0 0 {name=l_MPGL5_b sig_type=std_logic lab=gl5}
C {devices/lab_pin.sym} 640 3800 0 0 {name=l_MPGL5_w sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3800 0 0 {name=MNGE5
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 3770 0 0 {name=l_MNGE5_t sig_type=std_logic lab=ge5}
C {devices/lab_pin.sym} 1020 3800 0 0 {name=l_MNGE5_g sig_type=std_logic lab=TRIM5}
C {devices/lab_pin.sym} 1060 3830 0 0 {name=l_MNGE5_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 3800 0 0 {name=l_MNGE5_w sig_type=std_logic lab=VSS}
T {bit 5 early gate driver, swings to VRST} 1080 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 3800 0 0 {name=MPGE5
W=0.42
L=0.35
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 3770 0 0 {name=l_MPGE5_t sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 1440 3800 0 0 {name=l_MPGE5_g sig_type=std_logic lab=TRIM5}
C {devices/lab_pin.sym} 1480 3830 0 0 {name=l_MPGE5_b sig_type=std_logic lab=ge5}
C {devices/lab_pin.sym} 1480 3800 0 0 {name=l_MPGE5_w sig_type=std_logic lab=VDD}
