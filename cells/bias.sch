v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=VBN}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=VPC}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=VCN}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=VDAC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=M1
W=4
L=1
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 230 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 180 200 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {loop mirror, LVT for headroom at ss_cold} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 200 0 0 {name=M2
W=4
L=1
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 170 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 230 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 600 200 0 0 {name=l7 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 640 200 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {loop mirror diode} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=M3
W=10
L=1
nf=1
mult=1
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l11 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {loop diode, unit of the OTA tail} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 200 0 0 {name=M4
W=10
L=1
nf=1
mult=8
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 170 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1480 230 0 0 {name=l14 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1440 200 0 0 {name=l15 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {eight units, sets the PTAT drop on R1} 1520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 200 0 0 {name=R1
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1880 170 0 0 {name=l17 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1880 230 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {sets the PTAT loop current} 1910 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 460 0 0 {name=M5
W=4
L=1
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 430 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 490 0 0 {name=l21 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 180 460 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 220 460 0 0 {name=l23 sig_type=std_logic lab=VDD}
T {feeds the cascode replica in the OTA} 260 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 460 0 0 {name=M6
W=5
L=1
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 430 0 0 {name=l24 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 640 490 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 460 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 640 460 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {half unit, VPC branch} 680 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 460 0 0 {name=M7
W=0.6
L=0.35
nf=1
mult=1
ad=0.174
as=0.174
pd=1.78
ps=1.78
nrd=0.483333 nrs=0.483333
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 490 0 0 {name=l29 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1020 460 0 0 {name=l30 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 1060 460 0 0 {name=l31 sig_type=std_logic lab=VDD}
T {replica of the OTA mirror device, same L and current density} 1100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 460 0 0 {name=M21
W=0.42
L=0.7
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 430 0 0 {name=l32 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1480 490 0 0 {name=l33 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 1440 460 0 0 {name=l34 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 1480 460 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {narrow cascode, pushes M7 into triode so VPC sits 0.9 V below VDD at tt} 1520 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 460 0 0 {name=M8
W=4
L=1
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 430 0 0 {name=l36 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1900 490 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 460 0 0 {name=l38 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1900 460 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {its Vgs across R2 sets the Vgs/R current} 1940 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 720 0 0 {name=R2
W=0.35
L=120
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 690 0 0 {name=l40 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 200 750 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 720 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {Vgs/R resistor} 230 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 720 0 0 {name=M9
W=4
L=1
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 690 0 0 {name=l43 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 640 750 0 0 {name=l44 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 600 720 0 0 {name=l45 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 640 720 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {closes the Vgs/R loop} 680 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 720 0 0 {name=M10
W=16
L=4
nf=1
mult=1
ad=4.64
as=4.64
pd=32.58
ps=32.58
nrd=0.018 nrs=0.018
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l48 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l49 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1060 720 0 0 {name=l50 sig_type=std_logic lab=VDD}
T {Vgs/R mirror diode, L 4 um so that M13 follows it to about 1.4%} 1100 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 720 0 0 {name=M11
W=4
L=1
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 690 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l52 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1440 720 0 0 {name=l53 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1480 720 0 0 {name=l54 sig_type=std_logic lab=VDD}
T {feeds M8} 1520 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 720 0 0 {name=M12
W=3.8
L=4
nf=1
mult=1
ad=1.102
as=1.102
pd=8.18
ps=8.18
nrd=0.0763 nrs=0.0763
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 690 0 0 {name=l55 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1900 750 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 720 0 0 {name=l57 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1900 720 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {PTAT share into the Vgs/R mirror, 1.0 uA at tt. It lowers the unit at the slow, cold corner and raises it at the fast, hot one, as gm and the level gain at VDET do; W sets the slow and fast LSB equal} 1940 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 980 0 0 {name=M13
W=15.2
L=4
nf=1
mult=1
ad=4.408
as=4.408
pd=30.98
ps=30.98
nrd=0.0191 nrs=0.0191
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 950 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l60 sig_type=std_logic lab=VDAC}
C {devices/lab_pin.sym} 180 980 0 0 {name=l61 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 220 980 0 0 {name=l62 sig_type=std_logic lab=VDD}
T {replica source, 6.5 uA at tt, Vgs/R plus the PTAT share} 260 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 980 0 0 {name=M14
W=0.9
L=20
nf=1
mult=193
ad=0.261
as=0.261
pd=2.38
ps=2.38
nrd=0.3222 nrs=0.3222
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 950 0 0 {name=l63 sig_type=std_logic lab=VDAC}
C {devices/lab_pin.sym} 640 1010 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 980 0 0 {name=l65 sig_type=std_logic lab=VDAC}
C {devices/lab_pin.sym} 640 980 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {replica, the DAC unit cell itself. The unit count sets the unit current, 33.8 nA at tt for an LSB near 0.275 mV at VDET} 680 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 980 0 0 {name=M15
W=0.42
L=20
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 1010 0 0 {name=l68 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1020 980 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 980 0 0 {name=l70 sig_type=std_logic lab=VDD}
T {weak pull-up of the start-up node} 1100 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 980 0 0 {name=M16
W=5
L=1
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 950 0 0 {name=l71 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1480 1010 0 0 {name=l72 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 1440 980 0 0 {name=l73 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1480 980 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {detects the PTAT loop running} 1520 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 980 0 0 {name=M17
W=4
L=1
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 950 0 0 {name=l75 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 1900 1010 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 980 0 0 {name=l77 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1900 980 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {detects the Vgs/R loop running} 1940 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1240 0 0 {name=M18
W=1
L=0.5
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
C {devices/lab_pin.sym} 220 1210 0 0 {name=l79 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l80 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 180 1240 0 0 {name=l81 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 220 1240 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {start-up, injects into the PTAT loop} 260 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1240 0 0 {name=M19
W=1
L=0.5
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
C {devices/lab_pin.sym} 640 1210 0 0 {name=l83 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 640 1270 0 0 {name=l84 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 600 1240 0 0 {name=l85 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 640 1240 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {start-up, injects into the Vgs/R loop} 680 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1240 0 0 {name=M20
W=1
L=0.5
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
C {devices/lab_pin.sym} 1060 1210 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 1270 0 0 {name=l88 sig_type=std_logic lab=VDAC}
C {devices/lab_pin.sym} 1020 1240 0 0 {name=l89 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1060 1240 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {start-up, precharges the DAC gate line} 1100 1280 0 0 0.2 0.2 {}
C {devices/capa.sym} 1460 1240 0 0 {name=cw_vbn
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1460 1210 0 0 {name=l91 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1460 1270 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {tail gate line to the OTA} 1490 1280 0 0 0.2 0.2 {}
C {devices/capa.sym} 1880 1240 0 0 {name=cw_vpc
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1880 1210 0 0 {name=l93 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 1880 1270 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {cascode gate line to the OTA} 1910 1280 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1500 0 0 {name=cw_vcn
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l95 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {cascode gate line to the OTA} 230 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 1500 0 0 {name=cw_vdac
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l97 sig_type=std_logic lab=VDAC}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {DAC gate line} 650 1540 0 0 0.2 0.2 {}
