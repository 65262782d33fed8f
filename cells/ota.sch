v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=INM}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=O}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=VBN}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=VPC}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1
W=64
L=0.18
nf=8
mult=1
ad=9.28
as=11.6
pd=66.32
ps=82.9
nrd=0.00453125 nrs=0.00453125
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 220 230 0 0 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 200 0 0 {name=l3 sig_type=std_logic lab=INM}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {pair on INM, near weak inversion for 1 mS at 50 uA, short for a small drain; its drain reaches O, so current flows into O when INP is above INM} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 0 {name=M2
W=64
L=0.18
nf=8
mult=1
ad=9.28
as=11.6
pd=66.32
ps=82.9
nrd=0.00453125 nrs=0.00453125
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 170 0 0 {name=l5 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 640 230 0 0 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 600 200 0 0 {name=l7 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 640 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {pair, matched to M1} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=M3
W=12
L=0.25
nf=2
mult=1
ad=1.74
as=3.48
pd=12.58
ps=25.16
nrd=0.0241667 nrs=0.0241667
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l9 sig_type=std_logic lab=O}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l10 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l11 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {cascode, keeps the pair drain off o; 0.6 mS against 60 fF on d1, L 0.25 keeps the NMOS side near 600 kohm} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 200 0 0 {name=M4
W=12
L=0.25
nf=2
mult=1
ad=1.74
as=3.48
pd=12.58
ps=25.16
nrd=0.0241667 nrs=0.0241667
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 170 0 0 {name=l13 sig_type=std_logic lab=mi}
C {devices/lab_pin.sym} 1480 230 0 0 {name=l14 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1440 200 0 0 {name=l15 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {cascode, matched to M3} 1520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 200 0 0 {name=M5
W=12
L=0.35
nf=2
mult=1
ad=1.74
as=3.48
pd=12.58
ps=25.16
nrd=0.0241667 nrs=0.0241667
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 170 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l18 sig_type=std_logic lab=p5}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l19 sig_type=std_logic lab=mi}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {mirror, LVT at minimum L; the gate node mi settles in about 0.1 ns, L 1 um took 1.3 ns} 1940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 460 0 0 {name=M6
W=12
L=0.35
nf=2
mult=1
ad=1.74
as=3.48
pd=12.58
ps=25.16
nrd=0.0241667 nrs=0.0241667
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 430 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 490 0 0 {name=l22 sig_type=std_logic lab=p6}
C {devices/lab_pin.sym} 180 460 0 0 {name=l23 sig_type=std_logic lab=mi}
C {devices/lab_pin.sym} 220 460 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {mirror output, matched to M5} 260 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 460 0 0 {name=M7
W=28
L=0.6
nf=4
mult=1
ad=4.06
as=6.09
pd=29.16
ps=43.74
nrd=0.0103571 nrs=0.0103571
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 430 0 0 {name=l25 sig_type=std_logic lab=p5}
C {devices/lab_pin.sym} 640 490 0 0 {name=l26 sig_type=std_logic lab=mi}
C {devices/lab_pin.sym} 600 460 0 0 {name=l27 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 640 460 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {wide-swing cascode, mirror gate taken at its drain, matched to M8} 680 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 460 0 0 {name=M8
W=28
L=0.6
nf=4
mult=1
ad=4.06
as=6.09
pd=29.16
ps=43.74
nrd=0.0103571 nrs=0.0103571
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l29 sig_type=std_logic lab=p6}
C {devices/lab_pin.sym} 1060 490 0 0 {name=l30 sig_type=std_logic lab=O}
C {devices/lab_pin.sym} 1020 460 0 0 {name=l31 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 1060 460 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {output cascode, L 0.6 lifts the gain above 200 at tt, W keeps its Vdsat near 0.1 V} 1100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 460 0 0 {name=M9
W=0.42
L=2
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
C {devices/lab_pin.sym} 1480 430 0 0 {name=l33 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1480 490 0 0 {name=l34 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1440 460 0 0 {name=l35 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1480 460 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {replica diode on the tail, sets the pair drains above the pair source} 1520 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 460 0 0 {name=M10
W=10
L=1
nf=1
mult=18
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 430 0 0 {name=l37 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1900 490 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 460 0 0 {name=l39 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1900 460 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {tail, 18 units of the bias diode, PTAT} 1940 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 720 0 0 {name=CVCN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 690 0 0 {name=l47 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1460 750 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {holds VCN against the kick from o through the cascode overlap; the replica diode alone is tens of kohm and took 1 ns to recover} 1490 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 720 0 0 {name=CVPC model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 690 0 0 {name=l49 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 1880 750 0 0 {name=l50 sig_type=std_logic lab=VDD}
T {holds VPC to VDD against the same kick} 1910 760 0 0 0.2 0.2 {}
