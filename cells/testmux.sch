v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -1200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -1160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -1120 0 0 {name=p3 lab=TEST_EN}
C {devices/ipin.sym} -200 -1080 0 0 {name=p4 lab=WIN_E}
C {devices/ipin.sym} -200 -1000 0 0 {name=p6 lab=RST}
C {devices/iopin.sym} -200 -960 0 0 {name=p7 lab=VDET}
C {devices/iopin.sym} -200 -920 0 0 {name=p8 lab=VTEST}
C {devices/iopin.sym} -200 -880 0 0 {name=p9 lab=VREP}
C {devices/iopin.sym} -200 -840 0 0 {name=p10 lab=INP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -800 0 0 {name=MNV
L=0.15
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -830 2 0 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 120 -770 2 0 {name=l2 sig_type=std_logic lab=VDET}
C {devices/lab_pin.sym} 80 -800 0 0 {name=l3 sig_type=std_logic lab=te_b}
C {devices/lab_pin.sym} 120 -800 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {detector TG, sized for tau on INP} 40 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -800 0 0 {name=MPV
L=0.35
W=24
nf=4
mult=1
ad=3.48
as=5.22
pd=25.16
ps=37.74
nrd=0.0121 nrs=0.0121
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -830 2 0 {name=l5 sig_type=std_logic lab=VDET}
C {devices/lab_pin.sym} 540 -770 2 0 {name=l6 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 500 -800 0 0 {name=l7 sig_type=std_logic lab=te}
C {devices/lab_pin.sym} 540 -800 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {detector TG, sized for tau on INP} 460 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -800 0 0 {name=MNT
L=0.15
W=1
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
C {devices/lab_pin.sym} 960 -830 2 0 {name=l9 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 960 -770 2 0 {name=l10 sig_type=std_logic lab=VTEST}
C {devices/lab_pin.sym} 920 -800 0 0 {name=l11 sig_type=std_logic lab=n_t}
C {devices/lab_pin.sym} 960 -800 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {test level TG} 880 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -800 0 0 {name=MPT
L=0.15
W=12
nf=4
mult=1
ad=1.74
as=2.61
pd=13.16
ps=19.74
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -830 2 0 {name=l13 sig_type=std_logic lab=VTEST}
C {devices/lab_pin.sym} 1380 -770 2 0 {name=l14 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1340 -800 0 0 {name=l15 sig_type=std_logic lab=p_t}
C {devices/lab_pin.sym} 1380 -800 2 0 {name=l16 sig_type=std_logic lab=VREP}
T {test level TG, standard PMOS at 0.15 um in a well on VREP: half the charge-resistance product of the LVT device, so its mismatch moves the changeover less; 12 um, as the replica switch whose charge it cancels} 1300 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 -800 0 0 {name=MNR
L=0.15
W=1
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
C {devices/lab_pin.sym} 1800 -830 2 0 {name=l17 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1800 -770 2 0 {name=l18 sig_type=std_logic lab=VREP}
C {devices/lab_pin.sym} 1760 -800 0 0 {name=l19 sig_type=std_logic lab=n_r}
C {devices/lab_pin.sym} 1800 -800 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {replica level TG} 1720 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -800 0 0 {name=MPR
L=0.15
W=12
nf=4
mult=1
ad=1.74
as=2.61
pd=13.16
ps=19.74
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -830 2 0 {name=l21 sig_type=std_logic lab=VREP}
C {devices/lab_pin.sym} 2220 -770 2 0 {name=l22 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2180 -800 0 0 {name=l23 sig_type=std_logic lab=p_r}
C {devices/lab_pin.sym} 2220 -800 2 0 {name=l24 sig_type=std_logic lab=VREP}
T {replica level TG, standard PMOS at 0.15 um in a well on VREP; 12 um, where the test-mode difference spread least over seeds (8 and 16 um tried)} 2140 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -540 0 0 {name=CT model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 100 -570 0 0 {name=l25 sig_type=std_logic lab=VTEST}
C {devices/lab_pin.sym} 100 -510 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {5 pF holds VTEST against the 1 kohm pin} 40 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -20 0 0 {name=MNTEB
L=0.15
W=1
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
C {devices/lab_pin.sym} 2220 -50 2 0 {name=l91 sig_type=std_logic lab=te_b}
C {devices/lab_pin.sym} 2220 10 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 -20 0 0 {name=l93 sig_type=std_logic lab=TEST_EN}
C {devices/lab_pin.sym} 2220 -20 2 0 {name=l94 sig_type=std_logic lab=VSS}
T {test enable} 2140 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 240 0 0 {name=MPTEB
L=0.15
W=2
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
C {devices/lab_pin.sym} 120 210 2 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 270 2 0 {name=l96 sig_type=std_logic lab=te_b}
C {devices/lab_pin.sym} 80 240 0 0 {name=l97 sig_type=std_logic lab=TEST_EN}
C {devices/lab_pin.sym} 120 240 2 0 {name=l98 sig_type=std_logic lab=VDD}
T {test enable} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 240 0 0 {name=MNTE
L=0.15
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 210 2 0 {name=l99 sig_type=std_logic lab=te}
C {devices/lab_pin.sym} 540 270 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 240 0 0 {name=l101 sig_type=std_logic lab=te_b}
C {devices/lab_pin.sym} 540 240 2 0 {name=l102 sig_type=std_logic lab=VSS}
T {drives the detector PMOS gate} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 240 0 0 {name=MPTE
L=0.15
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 210 2 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 270 2 0 {name=l104 sig_type=std_logic lab=te}
C {devices/lab_pin.sym} 920 240 0 0 {name=l105 sig_type=std_logic lab=te_b}
C {devices/lab_pin.sym} 960 240 2 0 {name=l106 sig_type=std_logic lab=VDD}
T {drives the detector PMOS gate} 880 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 760 0 0 {name=MNNT
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
as=0.1885
pd=1.88
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 730 2 0 {name=l163 sig_type=std_logic lab=n_t}
C {devices/lab_pin.sym} 2220 790 2 0 {name=l164 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 760 0 0 {name=l165 sig_type=std_logic lab=p_t}
C {devices/lab_pin.sym} 2220 760 2 0 {name=l166 sig_type=std_logic lab=VSS}
T {test NMOS gate} 2140 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1020 0 0 {name=MPNT
L=0.15
W=1.3
nf=1
mult=1
ad=0.377
as=0.377
pd=3.18
ps=3.18
nrd=0.2231 nrs=0.2231
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 990 2 0 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1050 2 0 {name=l168 sig_type=std_logic lab=n_t}
C {devices/lab_pin.sym} 80 1020 0 0 {name=l169 sig_type=std_logic lab=p_t}
C {devices/lab_pin.sym} 120 1020 2 0 {name=l170 sig_type=std_logic lab=VDD}
T {test NMOS gate} 40 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1020 0 0 {name=MNNR
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
as=0.1885
pd=1.88
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 990 2 0 {name=l171 sig_type=std_logic lab=n_r}
C {devices/lab_pin.sym} 540 1050 2 0 {name=l172 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1020 0 0 {name=l173 sig_type=std_logic lab=p_r}
C {devices/lab_pin.sym} 540 1020 2 0 {name=l174 sig_type=std_logic lab=VSS}
T {replica NMOS gate} 460 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1020 0 0 {name=MPNR
L=0.15
W=1.3
nf=1
mult=1
ad=0.377
as=0.377
pd=3.18
ps=3.18
nrd=0.2231 nrs=0.2231
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 990 2 0 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 1050 2 0 {name=l176 sig_type=std_logic lab=n_r}
C {devices/lab_pin.sym} 920 1020 0 0 {name=l177 sig_type=std_logic lab=p_r}
C {devices/lab_pin.sym} 960 1020 2 0 {name=l178 sig_type=std_logic lab=VDD}
T {replica NMOS gate} 880 1070 0 0 0.2 0.2 {}
C {devices/capa.sym} 1360 1020 0 0 {name=cw_inp
m=1
value=3f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1360 990 0 0 {name=l179 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1360 1050 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {wire to the OTA gate} 1300 1070 0 0 0.2 0.2 {}
C {devices/capa.sym} 1780 1020 0 0 {name=cw_vdet
m=1
value=3f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1780 990 0 0 {name=l181 sig_type=std_logic lab=VDET}
C {devices/lab_pin.sym} 1780 1050 0 0 {name=l182 sig_type=std_logic lab=VSS}
T {wire from the pad side} 1720 1070 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 1020 0 0 {name=cw_vrep
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2200 990 0 0 {name=l183 sig_type=std_logic lab=VREP}
C {devices/lab_pin.sym} 2200 1050 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {wire, VREP line} 2140 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1400 0 0 {name=MPA0
L=0.15
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1370 0 0 {name=l_MPA0_120_1370 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l_MPA0_80_1400 sig_type=std_logic lab=we_d}
C {devices/lab_pin.sym} 120 1430 0 0 {name=l_MPA0_120_1430 sig_type=std_logic lab=a_s}
C {devices/lab_pin.sym} 120 1400 0 0 {name=l_MPA0_120_1400 sig_type=std_logic lab=VDD}
T {armed from the rise of RST until the delayed WIN_E, after the OAI sees it} 140 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1400 0 0 {name=MPA1
L=0.15
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1370 0 0 {name=l_MPA1_540_1370 sig_type=std_logic lab=a_s}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l_MPA1_500_1400 sig_type=std_logic lab=armed_b}
C {devices/lab_pin.sym} 540 1430 0 0 {name=l_MPA1_540_1430 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 540 1400 0 0 {name=l_MPA1_540_1400 sig_type=std_logic lab=VDD}
T {NOR latch} 560 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1500 0 0 {name=MNA0
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
as=0.1885
pd=1.88
ps=1.88
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1470 0 0 {name=l_MNA0_120_1470 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 80 1500 0 0 {name=l_MNA0_80_1500 sig_type=std_logic lab=we_d}
C {devices/lab_pin.sym} 120 1530 0 0 {name=l_MNA0_120_1530 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1500 0 0 {name=l_MNA0_120_1500 sig_type=std_logic lab=VSS}
T {NOR latch} 140 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1500 0 0 {name=MNA1
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
as=0.1885
pd=1.88
ps=1.88
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l_MNA1_540_1470 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l_MNA1_500_1500 sig_type=std_logic lab=armed_b}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l_MNA1_540_1530 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l_MNA1_540_1500 sig_type=std_logic lab=VSS}
T {NOR latch} 560 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1400 0 0 {name=MPAB0
L=0.15
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 1370 0 0 {name=l_MPAB0_960_1370 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l_MPAB0_920_1400 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 960 1430 0 0 {name=l_MPAB0_960_1430 sig_type=std_logic lab=ab_s}
C {devices/lab_pin.sym} 960 1400 0 0 {name=l_MPAB0_960_1400 sig_type=std_logic lab=VDD}
T {NOR latch} 980 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1400 0 0 {name=MPAB1
L=0.15
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1370 0 0 {name=l_MPAB1_1380_1370 sig_type=std_logic lab=ab_s}
C {devices/lab_pin.sym} 1340 1400 0 0 {name=l_MPAB1_1340_1400 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 1380 1430 0 0 {name=l_MPAB1_1380_1430 sig_type=std_logic lab=armed_b}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l_MPAB1_1380_1400 sig_type=std_logic lab=VDD}
T {NOR latch} 1400 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1500 0 0 {name=MNAB0
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
as=0.1885
pd=1.88
ps=1.88
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 1470 0 0 {name=l_MNAB0_960_1470 sig_type=std_logic lab=armed_b}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l_MNAB0_920_1500 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 960 1530 0 0 {name=l_MNAB0_960_1530 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 1500 0 0 {name=l_MNAB0_960_1500 sig_type=std_logic lab=VSS}
T {NOR latch} 980 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1500 0 0 {name=MNAB1
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
as=0.1885
pd=1.88
ps=1.88
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1470 0 0 {name=l_MNAB1_1380_1470 sig_type=std_logic lab=armed_b}
C {devices/lab_pin.sym} 1340 1500 0 0 {name=l_MNAB1_1340_1500 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 1380 1530 0 0 {name=l_MNAB1_1380_1530 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l_MNAB1_1380_1500 sig_type=std_logic lab=VSS}
T {NOR latch} 1400 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2000 0 0 {name=MPD1
L=0.15
W=1.3
nf=1
mult=1
ad=0.377
as=0.377
pd=3.18
ps=3.18
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1970 0 0 {name=l_MPD1_120_1970 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 2000 0 0 {name=l_MPD1_80_2000 sig_type=std_logic lab=WIN_E}
C {devices/lab_pin.sym} 120 2030 0 0 {name=l_MPD1_120_2030 sig_type=std_logic lab=we_h}
C {devices/lab_pin.sym} 120 2000 0 0 {name=l_MPD1_120_2000 sig_type=std_logic lab=VDD}
T {four-stage delay: its last stage arms the select in the early window, its first starts the changeover} 140 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2100 0 0 {name=MND1
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
as=0.1885
pd=1.88
ps=1.88
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2070 0 0 {name=l_MND1_120_2070 sig_type=std_logic lab=we_h}
C {devices/lab_pin.sym} 80 2100 0 0 {name=l_MND1_80_2100 sig_type=std_logic lab=WIN_E}
C {devices/lab_pin.sym} 120 2130 0 0 {name=l_MND1_120_2130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 2100 0 0 {name=l_MND1_120_2100 sig_type=std_logic lab=VSS}
T {delay} 140 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2000 0 0 {name=MPD2
L=0.15
W=1.3
nf=1
mult=1
ad=0.377
as=0.377
pd=3.18
ps=3.18
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1970 0 0 {name=l_MPD2_540_1970 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 2000 0 0 {name=l_MPD2_500_2000 sig_type=std_logic lab=we_h}
C {devices/lab_pin.sym} 540 2030 0 0 {name=l_MPD2_540_2030 sig_type=std_logic lab=we_e}
C {devices/lab_pin.sym} 540 2000 0 0 {name=l_MPD2_540_2000 sig_type=std_logic lab=VDD}
T {delay} 560 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2100 0 0 {name=MND2
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
as=0.1885
pd=1.88
ps=1.88
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 2070 0 0 {name=l_MND2_540_2070 sig_type=std_logic lab=we_e}
C {devices/lab_pin.sym} 500 2100 0 0 {name=l_MND2_500_2100 sig_type=std_logic lab=we_h}
C {devices/lab_pin.sym} 540 2130 0 0 {name=l_MND2_540_2130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 2100 0 0 {name=l_MND2_540_2100 sig_type=std_logic lab=VSS}
T {delay} 560 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 2000 0 0 {name=MPD3
L=0.15
W=1.3
nf=1
mult=1
ad=0.377
as=0.377
pd=3.18
ps=3.18
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 1970 0 0 {name=l_MPD3_960_1970 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 2000 0 0 {name=l_MPD3_920_2000 sig_type=std_logic lab=we_e}
C {devices/lab_pin.sym} 960 2030 0 0 {name=l_MPD3_960_2030 sig_type=std_logic lab=we_i}
C {devices/lab_pin.sym} 960 2000 0 0 {name=l_MPD3_960_2000 sig_type=std_logic lab=VDD}
T {delay} 980 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 2100 0 0 {name=MND3
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885
as=0.1885
pd=1.88
ps=1.88
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 2070 0 0 {name=l_MND3_960_2070 sig_type=std_logic lab=we_i}
C {devices/lab_pin.sym} 920 2100 0 0 {name=l_MND3_920_2100 sig_type=std_logic lab=we_e}
C {devices/lab_pin.sym} 960 2130 0 0 {name=l_MND3_960_2130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 2100 0 0 {name=l_MND3_960_2100 sig_type=std_logic lab=VSS}
T {delay} 980 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2000 0 0 {name=MPD4
L=0.15
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1970 0 0 {name=l_MPD4_1380_1970 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 2000 0 0 {name=l_MPD4_1340_2000 sig_type=std_logic lab=we_i}
C {devices/lab_pin.sym} 1380 2030 0 0 {name=l_MPD4_1380_2030 sig_type=std_logic lab=we_d}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l_MPD4_1380_2000 sig_type=std_logic lab=VDD}
T {delay, drives the latch and the OAI} 1400 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2100 0 0 {name=MND4
L=0.15
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 2070 0 0 {name=l_MND4_1380_2070 sig_type=std_logic lab=we_d}
C {devices/lab_pin.sym} 1340 2100 0 0 {name=l_MND4_1340_2100 sig_type=std_logic lab=we_i}
C {devices/lab_pin.sym} 1380 2130 0 0 {name=l_MND4_1380_2130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 2100 0 0 {name=l_MND4_1380_2100 sig_type=std_logic lab=VSS}
T {delay} 1400 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1700 0 0 {name=MPS0
L=0.15
W=3
nf=1
mult=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1670 0 0 {name=l_MPS0_120_1670 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 1700 0 0 {name=l_MPS0_80_1700 sig_type=std_logic lab=armed_b}
C {devices/lab_pin.sym} 120 1730 0 0 {name=l_MPS0_120_1730 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 120 1700 0 0 {name=l_MPS0_120_1700 sig_type=std_logic lab=VDD}
T {NAND2, VTEST selected while armed or in the early window, from the first delay stage} 140 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1700 0 0 {name=MPS1
L=0.15
W=3
nf=1
mult=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1670 0 0 {name=l_MPS1_540_1670 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 1700 0 0 {name=l_MPS1_500_1700 sig_type=std_logic lab=we_h}
C {devices/lab_pin.sym} 540 1730 0 0 {name=l_MPS1_540_1730 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 540 1700 0 0 {name=l_MPS1_540_1700 sig_type=std_logic lab=VDD}
T {NAND2} 560 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1700 0 0 {name=MNS0
L=0.15
W=3
nf=1
mult=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 1670 0 0 {name=l_MNS0_960_1670 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 920 1700 0 0 {name=l_MNS0_920_1700 sig_type=std_logic lab=armed_b}
C {devices/lab_pin.sym} 960 1730 0 0 {name=l_MNS0_960_1730 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 960 1700 0 0 {name=l_MNS0_960_1700 sig_type=std_logic lab=VSS}
T {NAND2, series stack} 980 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1700 0 0 {name=MNS1
L=0.15
W=3
nf=1
mult=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1670 0 0 {name=l_MNS1_1380_1670 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 1340 1700 0 0 {name=l_MNS1_1340_1700 sig_type=std_logic lab=we_h}
C {devices/lab_pin.sym} 1380 1730 0 0 {name=l_MNS1_1380_1730 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 1700 0 0 {name=l_MNS1_1380_1700 sig_type=std_logic lab=VSS}
T {NAND2, series stack} 1400 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1800 0 0 {name=MPSI
L=0.15
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1770 0 0 {name=l_MPSI_120_1770 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 1800 0 0 {name=l_MPSI_80_1800 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 120 1830 0 0 {name=l_MPSI_120_1830 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 120 1800 0 0 {name=l_MPSI_120_1800 sig_type=std_logic lab=VDD}
T {NAND2, VREP wanted while the select is low or the VTEST NMOS gate is still low} 140 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1600 0 0 {name=MPSJ
L=0.15
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1570 0 0 {name=l_MPSJ_540_1570 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l_MPSJ_500_1600 sig_type=std_logic lab=n_t}
C {devices/lab_pin.sym} 540 1630 0 0 {name=l_MPSJ_540_1630 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 540 1600 0 0 {name=l_MPSJ_540_1600 sig_type=std_logic lab=VDD}
T {NAND2, holds VREP on until VTEST is on} 560 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1800 0 0 {name=MNSI
L=0.15
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1770 0 0 {name=l_MNSI_540_1770 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l_MNSI_500_1800 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 540 1830 0 0 {name=l_MNSI_540_1830 sig_type=std_logic lab=sb_n}
C {devices/lab_pin.sym} 540 1800 0 0 {name=l_MNSI_540_1800 sig_type=std_logic lab=VSS}
T {NAND2, series stack} 560 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1600 0 0 {name=MNSJ
L=0.15
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 1570 0 0 {name=l_MNSJ_960_1570 sig_type=std_logic lab=sb_n}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l_MNSJ_920_1600 sig_type=std_logic lab=n_t}
C {devices/lab_pin.sym} 960 1630 0 0 {name=l_MNSJ_960_1630 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 1600 0 0 {name=l_MNSJ_960_1600 sig_type=std_logic lab=VSS}
T {NAND2, series stack} 980 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1800 0 0 {name=MPSG
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 1770 0 0 {name=l_MPSG_960_1770 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l_MPSG_920_1800 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 1830 0 0 {name=l_MPSG_960_1830 sig_type=std_logic lab=sel_d}
C {devices/lab_pin.sym} 960 1800 0 0 {name=l_MPSG_960_1800 sig_type=std_logic lab=VDD}
T {always-on pass gate, 0.5 um, holds the VTEST turn-off until the VREP switch is on} 980 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1800 0 0 {name=MNSG
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1770 0 0 {name=l_MNSG_1380_1770 sig_type=std_logic lab=sel_d}
C {devices/lab_pin.sym} 1340 1800 0 0 {name=l_MNSG_1340_1800 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 1830 0 0 {name=l_MNSG_1380_1830 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l_MNSG_1380_1800 sig_type=std_logic lab=VSS}
T {always-on pass gate} 1400 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2200 0 0 {name=MPPT0
L=0.15
W=6
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2170 0 0 {name=l_MPPT0_120_2170 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 2200 0 0 {name=l_MPPT0_80_2200 sig_type=std_logic lab=te}
C {devices/lab_pin.sym} 120 2230 0 0 {name=l_MPPT0_120_2230 sig_type=std_logic lab=p_t}
C {devices/lab_pin.sym} 120 2200 0 0 {name=l_MPPT0_120_2200 sig_type=std_logic lab=VDD}
T {NAND2, VTEST PMOS gate driver sized for the 8 um gate} 140 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2200 0 0 {name=MPPT1
L=0.15
W=6
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 2170 0 0 {name=l_MPPT1_540_2170 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 2200 0 0 {name=l_MPPT1_500_2200 sig_type=std_logic lab=sel_d}
C {devices/lab_pin.sym} 540 2230 0 0 {name=l_MPPT1_540_2230 sig_type=std_logic lab=p_t}
C {devices/lab_pin.sym} 540 2200 0 0 {name=l_MPPT1_540_2200 sig_type=std_logic lab=VDD}
T {NAND2} 560 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 2200 0 0 {name=MNPT0
L=0.15
W=3
nf=1
mult=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 2170 0 0 {name=l_MNPT0_960_2170 sig_type=std_logic lab=p_t}
C {devices/lab_pin.sym} 920 2200 0 0 {name=l_MNPT0_920_2200 sig_type=std_logic lab=te}
C {devices/lab_pin.sym} 960 2230 0 0 {name=l_MNPT0_960_2230 sig_type=std_logic lab=pt_n}
C {devices/lab_pin.sym} 960 2200 0 0 {name=l_MNPT0_960_2200 sig_type=std_logic lab=VSS}
T {NAND2, series stack} 980 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2200 0 0 {name=MNPT1
L=0.15
W=3
nf=1
mult=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 2170 0 0 {name=l_MNPT1_1380_2170 sig_type=std_logic lab=pt_n}
C {devices/lab_pin.sym} 1340 2200 0 0 {name=l_MNPT1_1340_2200 sig_type=std_logic lab=sel_d}
C {devices/lab_pin.sym} 1380 2230 0 0 {name=l_MNPT1_1380_2230 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 2200 0 0 {name=l_MNPT1_1380_2200 sig_type=std_logic lab=VSS}
T {NAND2, series stack} 1400 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2300 0 0 {name=MPPR0
L=0.15
W=6
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2270 0 0 {name=l_MPPR0_120_2270 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 2300 0 0 {name=l_MPPR0_80_2300 sig_type=std_logic lab=te}
C {devices/lab_pin.sym} 120 2330 0 0 {name=l_MPPR0_120_2330 sig_type=std_logic lab=p_r}
C {devices/lab_pin.sym} 120 2300 0 0 {name=l_MPPR0_120_2300 sig_type=std_logic lab=VDD}
T {NAND2, VREP PMOS gate driver, twin of the VTEST one} 140 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2300 0 0 {name=MPPR1
L=0.15
W=6
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 2270 0 0 {name=l_MPPR1_540_2270 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 2300 0 0 {name=l_MPPR1_500_2300 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 540 2330 0 0 {name=l_MPPR1_540_2330 sig_type=std_logic lab=p_r}
C {devices/lab_pin.sym} 540 2300 0 0 {name=l_MPPR1_540_2300 sig_type=std_logic lab=VDD}
T {NAND2} 560 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 2300 0 0 {name=MNPR0
L=0.15
W=3
nf=1
mult=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 2270 0 0 {name=l_MNPR0_960_2270 sig_type=std_logic lab=p_r}
C {devices/lab_pin.sym} 920 2300 0 0 {name=l_MNPR0_920_2300 sig_type=std_logic lab=te}
C {devices/lab_pin.sym} 960 2330 0 0 {name=l_MNPR0_960_2330 sig_type=std_logic lab=pr_n}
C {devices/lab_pin.sym} 960 2300 0 0 {name=l_MNPR0_960_2300 sig_type=std_logic lab=VSS}
T {NAND2, series stack} 980 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2300 0 0 {name=MNPR1
L=0.15
W=3
nf=1
mult=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 2270 0 0 {name=l_MNPR1_1380_2270 sig_type=std_logic lab=pr_n}
C {devices/lab_pin.sym} 1340 2300 0 0 {name=l_MNPR1_1340_2300 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 1380 2330 0 0 {name=l_MNPR1_1380_2330 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 2300 0 0 {name=l_MNPR1_1380_2300 sig_type=std_logic lab=VSS}
T {NAND2, series stack} 1400 2340 0 0 0.2 0.2 {}
