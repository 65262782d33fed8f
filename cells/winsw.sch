v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -1200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -1160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -1120 0 0 {name=p3 lab=WIN_E}
C {devices/ipin.sym} -200 -1080 0 0 {name=p4 lab=WIN_L}
C {devices/ipin.sym} -200 -1040 0 0 {name=p5 lab=RST}
C {devices/iopin.sym} -200 -1000 0 0 {name=p6 lab=O}
C {devices/iopin.sym} -200 -960 0 0 {name=p7 lab=INTE}
C {devices/iopin.sym} -200 -920 0 0 {name=p8 lab=INTL}
C {devices/iopin.sym} -200 -880 0 0 {name=p9 lab=VRST}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -800 0 0 {name=MNE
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
C {devices/lab_pin.sym} 120 -830 2 0 {name=l1 sig_type=std_logic lab=O}
C {devices/lab_pin.sym} 120 -770 2 0 {name=l2 sig_type=std_logic lab=INTE}
C {devices/lab_pin.sym} 80 -800 0 0 {name=l3 sig_type=std_logic lab=n_e}
C {devices/lab_pin.sym} 120 -800 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {early TG, PMOS carries 1.2 V, drain shared on O} 40 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -800 0 0 {name=MPE
L=0.35
W=10
nf=2
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -830 2 0 {name=l5 sig_type=std_logic lab=INTE}
C {devices/lab_pin.sym} 540 -770 2 0 {name=l6 sig_type=std_logic lab=O}
C {devices/lab_pin.sym} 500 -800 0 0 {name=l7 sig_type=std_logic lab=p_e}
C {devices/lab_pin.sym} 540 -800 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {early TG, PMOS carries 1.2 V, drain shared on O} 460 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -800 0 0 {name=MNL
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
C {devices/lab_pin.sym} 960 -830 2 0 {name=l9 sig_type=std_logic lab=O}
C {devices/lab_pin.sym} 960 -770 2 0 {name=l10 sig_type=std_logic lab=INTL}
C {devices/lab_pin.sym} 920 -800 0 0 {name=l11 sig_type=std_logic lab=n_l}
C {devices/lab_pin.sym} 960 -800 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {late TG, copy of early} 880 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -800 0 0 {name=MPL
L=0.35
W=10
nf=2
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -830 2 0 {name=l13 sig_type=std_logic lab=INTL}
C {devices/lab_pin.sym} 1380 -770 2 0 {name=l14 sig_type=std_logic lab=O}
C {devices/lab_pin.sym} 1340 -800 0 0 {name=l15 sig_type=std_logic lab=p_l}
C {devices/lab_pin.sym} 1380 -800 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {late TG, copy of early} 1300 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 -800 0 0 {name=MND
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
C {devices/lab_pin.sym} 1800 -830 2 0 {name=l17 sig_type=std_logic lab=O}
C {devices/lab_pin.sym} 1800 -770 2 0 {name=l18 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 1760 -800 0 0 {name=l19 sig_type=std_logic lab=n_d}
C {devices/lab_pin.sym} 1800 -800 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {dump TG, same size so O sees equal junctions} 1720 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -800 0 0 {name=MPD
L=0.15
W=8
nf=2
mult=1
ad=1.16
as=2.32
pd=8.58
ps=17.16
nrd=0.036 nrs=0.036
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -830 2 0 {name=l21 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 2220 -770 2 0 {name=l22 sig_type=std_logic lab=O}
C {devices/lab_pin.sym} 2180 -800 0 0 {name=l23 sig_type=std_logic lab=p_d}
C {devices/lab_pin.sym} 2220 -800 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {Dump PMOS in standard Vt at 0.15 um. The 10 um LVT device at 0.35 um left O up to 17 mV off VRST when the late window opened at ss_cold; this one settles O within an 80 ps gap and injects less charge when it turns off.} 2140 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -540 0 0 {name=MNRE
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
C {devices/lab_pin.sym} 120 -570 2 0 {name=l25 sig_type=std_logic lab=INTE}
C {devices/lab_pin.sym} 120 -510 2 0 {name=l26 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 80 -540 0 0 {name=l27 sig_type=std_logic lab=n_r}
C {devices/lab_pin.sym} 120 -540 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {reset TG, on the 200 fF node} 40 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -540 0 0 {name=MPRE
L=0.35
W=12
nf=2
mult=1
ad=1.74
as=3.48
pd=12.58
ps=25.16
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -570 2 0 {name=l29 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 540 -510 2 0 {name=l30 sig_type=std_logic lab=INTE}
C {devices/lab_pin.sym} 500 -540 0 0 {name=l31 sig_type=std_logic lab=p_r}
C {devices/lab_pin.sym} 540 -540 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {reset TG, on the 200 fF node} 460 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -540 0 0 {name=MNRL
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
C {devices/lab_pin.sym} 960 -570 2 0 {name=l33 sig_type=std_logic lab=INTL}
C {devices/lab_pin.sym} 960 -510 2 0 {name=l34 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 920 -540 0 0 {name=l35 sig_type=std_logic lab=n_r}
C {devices/lab_pin.sym} 960 -540 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {reset TG, copy for late} 880 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -540 0 0 {name=MPRL
L=0.35
W=12
nf=2
mult=1
ad=1.74
as=3.48
pd=12.58
ps=25.16
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -570 2 0 {name=l37 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 1380 -510 2 0 {name=l38 sig_type=std_logic lab=INTL}
C {devices/lab_pin.sym} 1340 -540 0 0 {name=l39 sig_type=std_logic lab=p_r}
C {devices/lab_pin.sym} 1380 -540 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {reset TG, copy for late} 1300 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 240 0 0 {name=MNNE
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
C {devices/lab_pin.sym} 960 210 2 0 {name=l105 sig_type=std_logic lab=n_e}
C {devices/lab_pin.sym} 960 270 2 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 240 0 0 {name=l107 sig_type=std_logic lab=p_e}
C {devices/lab_pin.sym} 960 240 2 0 {name=l108 sig_type=std_logic lab=VSS}
T {early NMOS gate} 880 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 240 0 0 {name=MPNE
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
C {devices/lab_pin.sym} 1380 210 2 0 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 270 2 0 {name=l110 sig_type=std_logic lab=n_e}
C {devices/lab_pin.sym} 1340 240 0 0 {name=l111 sig_type=std_logic lab=p_e}
C {devices/lab_pin.sym} 1380 240 2 0 {name=l112 sig_type=std_logic lab=VDD}
T {early NMOS gate} 1300 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 240 0 0 {name=MNNL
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
C {devices/lab_pin.sym} 1800 210 2 0 {name=l113 sig_type=std_logic lab=n_l}
C {devices/lab_pin.sym} 1800 270 2 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1760 240 0 0 {name=l115 sig_type=std_logic lab=p_l}
C {devices/lab_pin.sym} 1800 240 2 0 {name=l116 sig_type=std_logic lab=VSS}
T {late, copy of early} 1720 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 240 0 0 {name=MPNL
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
C {devices/lab_pin.sym} 2220 210 2 0 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 270 2 0 {name=l118 sig_type=std_logic lab=n_l}
C {devices/lab_pin.sym} 2180 240 0 0 {name=l119 sig_type=std_logic lab=p_l}
C {devices/lab_pin.sym} 2220 240 2 0 {name=l120 sig_type=std_logic lab=VDD}
T {late, copy of early} 2140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MNND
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
C {devices/lab_pin.sym} 120 470 2 0 {name=l121 sig_type=std_logic lab=n_d}
C {devices/lab_pin.sym} 120 530 2 0 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 500 0 0 {name=l123 sig_type=std_logic lab=p_d}
C {devices/lab_pin.sym} 120 500 2 0 {name=l124 sig_type=std_logic lab=VSS}
T {dump NMOS gate} 40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 500 0 0 {name=MPND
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
C {devices/lab_pin.sym} 540 470 2 0 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 530 2 0 {name=l126 sig_type=std_logic lab=n_d}
C {devices/lab_pin.sym} 500 500 0 0 {name=l127 sig_type=std_logic lab=p_d}
C {devices/lab_pin.sym} 540 500 2 0 {name=l128 sig_type=std_logic lab=VDD}
T {dump NMOS gate} 460 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 500 0 0 {name=MNPR
L=0.15
W=1.5
nf=1
mult=1
ad=0.435
as=0.435
pd=3.58
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 470 2 0 {name=l129 sig_type=std_logic lab=p_r}
C {devices/lab_pin.sym} 960 530 2 0 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 500 0 0 {name=l131 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 960 500 2 0 {name=l132 sig_type=std_logic lab=VSS}
T {reset PMOS gates} 880 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 500 0 0 {name=MPPR
L=0.15
W=3
nf=1
mult=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 470 2 0 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 530 2 0 {name=l134 sig_type=std_logic lab=p_r}
C {devices/lab_pin.sym} 1340 500 0 0 {name=l135 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1380 500 2 0 {name=l136 sig_type=std_logic lab=VDD}
T {reset PMOS gates} 1300 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 500 0 0 {name=MNNR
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
C {devices/lab_pin.sym} 1800 470 2 0 {name=l137 sig_type=std_logic lab=n_r}
C {devices/lab_pin.sym} 1800 530 2 0 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1760 500 0 0 {name=l139 sig_type=std_logic lab=p_r}
C {devices/lab_pin.sym} 1800 500 2 0 {name=l140 sig_type=std_logic lab=VSS}
T {reset NMOS gates} 1720 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 500 0 0 {name=MPNR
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
C {devices/lab_pin.sym} 2220 470 2 0 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 530 2 0 {name=l142 sig_type=std_logic lab=n_r}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l143 sig_type=std_logic lab=p_r}
C {devices/lab_pin.sym} 2220 500 2 0 {name=l144 sig_type=std_logic lab=VDD}
T {reset NMOS gates} 2140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=MPPE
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
C {devices/lab_pin.sym} 120 970 0 0 {name=l_MPPE_120_970 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l_MPPE_80_1000 sig_type=std_logic lab=we_d}
C {devices/lab_pin.sym} 120 1030 0 0 {name=l_MPPE_120_1030 sig_type=std_logic lab=p_e}
C {devices/lab_pin.sym} 120 1000 0 0 {name=l_MPPE_120_1000 sig_type=std_logic lab=VDD}
T {early PMOS gate, strong pull-up turns the window off fast} 140 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=MNPE
L=0.15
W=0.51
nf=1
mult=1
ad=0.1479
as=0.1479
pd=1.6
ps=1.6
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1070 0 0 {name=l_MNPE_120_1070 sig_type=std_logic lab=p_e}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l_MNPE_80_1100 sig_type=std_logic lab=we_d}
C {devices/lab_pin.sym} 120 1130 0 0 {name=l_MNPE_120_1130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1100 0 0 {name=l_MNPE_120_1100 sig_type=std_logic lab=VSS}
T {Weak pull-down opens the window after the dump is off. At 0.51 um it holds the late opening back far enough that the test-mode difference stays inside 0.05 mV at ss_cold and ff_hot.} 140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=MPPL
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
C {devices/lab_pin.sym} 540 970 0 0 {name=l_MPPL_540_970 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l_MPPL_500_1000 sig_type=std_logic lab=wl_d}
C {devices/lab_pin.sym} 540 1030 0 0 {name=l_MPPL_540_1030 sig_type=std_logic lab=p_l}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l_MPPL_540_1000 sig_type=std_logic lab=VDD}
T {late, copy of early} 560 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1100 0 0 {name=MNPL
L=0.15
W=0.47
nf=1
mult=1
ad=0.1363
as=0.1363
pd=1.52
ps=1.52
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1070 0 0 {name=l_MNPL_540_1070 sig_type=std_logic lab=p_l}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l_MNPL_500_1100 sig_type=std_logic lab=wl_d}
C {devices/lab_pin.sym} 540 1130 0 0 {name=l_MNPL_540_1130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l_MNPL_540_1100 sig_type=std_logic lab=VSS}
T {Late opening pull-down 8% weaker than the early one. With equal devices the late window was 8.5 ps longer at tt and 15.6 ps at ss_cold, because WIN_E also drives the test mux and the two gates load the dump NAND differently.} 560 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1000 0 0 {name=MPPD0
L=0.15
W=12
nf=1
mult=1
ad=3.48
as=3.48
pd=24.58
ps=24.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 970 0 0 {name=l_MPPD0_960_970 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l_MPPD0_920_1000 sig_type=std_logic lab=p_e}
C {devices/lab_pin.sym} 960 1030 0 0 {name=l_MPPD0_960_1030 sig_type=std_logic lab=p_d}
C {devices/lab_pin.sym} 960 1000 0 0 {name=l_MPPD0_960_1000 sig_type=std_logic lab=VDD}
T {dump on only while both window PMOS gates are high} 980 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1000 0 0 {name=MPPD1
L=0.15
W=12
nf=1
mult=1
ad=3.48
as=3.48
pd=24.58
ps=24.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 970 0 0 {name=l_MPPD1_1380_970 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 1000 0 0 {name=l_MPPD1_1340_1000 sig_type=std_logic lab=p_l}
C {devices/lab_pin.sym} 1380 1030 0 0 {name=l_MPPD1_1380_1030 sig_type=std_logic lab=p_d}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l_MPPD1_1380_1000 sig_type=std_logic lab=VDD}
T {dump NAND, trips before a slow window gate opens its TG} 1400 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1100 0 0 {name=MNPD0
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 1070 0 0 {name=l_MNPD0_960_1070 sig_type=std_logic lab=p_d}
C {devices/lab_pin.sym} 920 1100 0 0 {name=l_MNPD0_920_1100 sig_type=std_logic lab=p_e}
C {devices/lab_pin.sym} 960 1130 0 0 {name=l_MNPD0_960_1130 sig_type=std_logic lab=pd_s}
C {devices/lab_pin.sym} 960 1100 0 0 {name=l_MNPD0_960_1100 sig_type=std_logic lab=VSS}
T {dump NAND, series pair} 980 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1100 0 0 {name=MNPD1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1070 0 0 {name=l_MNPD1_1380_1070 sig_type=std_logic lab=pd_s}
C {devices/lab_pin.sym} 1340 1100 0 0 {name=l_MNPD1_1340_1100 sig_type=std_logic lab=p_l}
C {devices/lab_pin.sym} 1380 1130 0 0 {name=l_MNPD1_1380_1130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l_MNPD1_1380_1100 sig_type=std_logic lab=VSS}
T {dump NAND, series pair} 1400 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1000 0 0 {name=MPDE1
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
C {devices/lab_pin.sym} 1800 970 0 0 {name=l_MPDE1_1800_970 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 1000 0 0 {name=l_MPDE1_1760_1000 sig_type=std_logic lab=we_e}
C {devices/lab_pin.sym} 1800 1030 0 0 {name=l_MPDE1_1800_1030 sig_type=std_logic lab=we_i}
C {devices/lab_pin.sym} 1800 1000 0 0 {name=l_MPDE1_1800_1000 sig_type=std_logic lab=VDD}
T {window delay, lines the windows up with the signal path lag} 1820 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1100 0 0 {name=MNDE1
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
C {devices/lab_pin.sym} 1800 1070 0 0 {name=l_MNDE1_1800_1070 sig_type=std_logic lab=we_i}
C {devices/lab_pin.sym} 1760 1100 0 0 {name=l_MNDE1_1760_1100 sig_type=std_logic lab=we_e}
C {devices/lab_pin.sym} 1800 1130 0 0 {name=l_MNDE1_1800_1130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 1100 0 0 {name=l_MNDE1_1800_1100 sig_type=std_logic lab=VSS}
T {window delay} 1820 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1000 0 0 {name=MPDE2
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
C {devices/lab_pin.sym} 2220 970 0 0 {name=l_MPDE2_2220_970 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l_MPDE2_2180_1000 sig_type=std_logic lab=we_i}
C {devices/lab_pin.sym} 2220 1030 0 0 {name=l_MPDE2_2220_1030 sig_type=std_logic lab=we_d}
C {devices/lab_pin.sym} 2220 1000 0 0 {name=l_MPDE2_2220_1000 sig_type=std_logic lab=VDD}
T {window delay, drives the window inverter} 2240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1100 0 0 {name=MNDE2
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
C {devices/lab_pin.sym} 2220 1070 0 0 {name=l_MNDE2_2220_1070 sig_type=std_logic lab=we_d}
C {devices/lab_pin.sym} 2180 1100 0 0 {name=l_MNDE2_2180_1100 sig_type=std_logic lab=we_i}
C {devices/lab_pin.sym} 2220 1130 0 0 {name=l_MNDE2_2220_1130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 1100 0 0 {name=l_MNDE2_2220_1100 sig_type=std_logic lab=VSS}
T {window delay} 2240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1200 0 0 {name=MPDL1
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
C {devices/lab_pin.sym} 1800 1170 0 0 {name=l_MPDL1_1800_1170 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 1200 0 0 {name=l_MPDL1_1760_1200 sig_type=std_logic lab=wl_e}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=l_MPDL1_1800_1230 sig_type=std_logic lab=wl_i}
C {devices/lab_pin.sym} 1800 1200 0 0 {name=l_MPDL1_1800_1200 sig_type=std_logic lab=VDD}
T {late, copy of early} 1820 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1300 0 0 {name=MNDL1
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
C {devices/lab_pin.sym} 1800 1270 0 0 {name=l_MNDL1_1800_1270 sig_type=std_logic lab=wl_i}
C {devices/lab_pin.sym} 1760 1300 0 0 {name=l_MNDL1_1760_1300 sig_type=std_logic lab=wl_e}
C {devices/lab_pin.sym} 1800 1330 0 0 {name=l_MNDL1_1800_1330 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 1300 0 0 {name=l_MNDL1_1800_1300 sig_type=std_logic lab=VSS}
T {late, copy of early} 1820 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1200 0 0 {name=MPDL2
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
C {devices/lab_pin.sym} 2220 1170 0 0 {name=l_MPDL2_2220_1170 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l_MPDL2_2180_1200 sig_type=std_logic lab=wl_i}
C {devices/lab_pin.sym} 2220 1230 0 0 {name=l_MPDL2_2220_1230 sig_type=std_logic lab=wl_d}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l_MPDL2_2220_1200 sig_type=std_logic lab=VDD}
T {late, copy of early} 2240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1300 0 0 {name=MNDL2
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
C {devices/lab_pin.sym} 2220 1270 0 0 {name=l_MNDL2_2220_1270 sig_type=std_logic lab=wl_d}
C {devices/lab_pin.sym} 2180 1300 0 0 {name=l_MNDL2_2180_1300 sig_type=std_logic lab=wl_i}
C {devices/lab_pin.sym} 2220 1330 0 0 {name=l_MNDL2_2220_1330 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 1300 0 0 {name=l_MNDL2_2220_1300 sig_type=std_logic lab=VSS}
T {late, copy of early} 2240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2620 1000 0 0 {name=MPDE3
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
C {devices/lab_pin.sym} 2640 970 0 0 {name=l_MPDE3_2640_970 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2600 1000 0 0 {name=l_MPDE3_2600_1000 sig_type=std_logic lab=WIN_E}
C {devices/lab_pin.sym} 2640 1030 0 0 {name=l_MPDE3_2640_1030 sig_type=std_logic lab=we_h}
C {devices/lab_pin.sym} 2640 1000 0 0 {name=l_MPDE3_2640_1000 sig_type=std_logic lab=VDD}
T {window delay, first of four stages} 2660 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 1100 0 0 {name=MNDE3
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
C {devices/lab_pin.sym} 2640 1070 0 0 {name=l_MNDE3_2640_1070 sig_type=std_logic lab=we_h}
C {devices/lab_pin.sym} 2600 1100 0 0 {name=l_MNDE3_2600_1100 sig_type=std_logic lab=WIN_E}
C {devices/lab_pin.sym} 2640 1130 0 0 {name=l_MNDE3_2640_1130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2640 1100 0 0 {name=l_MNDE3_2640_1100 sig_type=std_logic lab=VSS}
T {window delay} 2660 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 1000 0 0 {name=MPDE4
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
C {devices/lab_pin.sym} 3060 970 0 0 {name=l_MPDE4_3060_970 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 1000 0 0 {name=l_MPDE4_3020_1000 sig_type=std_logic lab=we_h}
C {devices/lab_pin.sym} 3060 1030 0 0 {name=l_MPDE4_3060_1030 sig_type=std_logic lab=we_e}
C {devices/lab_pin.sym} 3060 1000 0 0 {name=l_MPDE4_3060_1000 sig_type=std_logic lab=VDD}
T {window delay} 3080 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 1100 0 0 {name=MNDE4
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
C {devices/lab_pin.sym} 3060 1070 0 0 {name=l_MNDE4_3060_1070 sig_type=std_logic lab=we_e}
C {devices/lab_pin.sym} 3020 1100 0 0 {name=l_MNDE4_3020_1100 sig_type=std_logic lab=we_h}
C {devices/lab_pin.sym} 3060 1130 0 0 {name=l_MNDE4_3060_1130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3060 1100 0 0 {name=l_MNDE4_3060_1100 sig_type=std_logic lab=VSS}
T {window delay} 3080 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2620 1200 0 0 {name=MPDL3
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
C {devices/lab_pin.sym} 2640 1170 0 0 {name=l_MPDL3_2640_1170 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2600 1200 0 0 {name=l_MPDL3_2600_1200 sig_type=std_logic lab=WIN_L}
C {devices/lab_pin.sym} 2640 1230 0 0 {name=l_MPDL3_2640_1230 sig_type=std_logic lab=wl_h}
C {devices/lab_pin.sym} 2640 1200 0 0 {name=l_MPDL3_2640_1200 sig_type=std_logic lab=VDD}
T {late, copy of early} 2660 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 1300 0 0 {name=MNDL3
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
C {devices/lab_pin.sym} 2640 1270 0 0 {name=l_MNDL3_2640_1270 sig_type=std_logic lab=wl_h}
C {devices/lab_pin.sym} 2600 1300 0 0 {name=l_MNDL3_2600_1300 sig_type=std_logic lab=WIN_L}
C {devices/lab_pin.sym} 2640 1330 0 0 {name=l_MNDL3_2640_1330 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2640 1300 0 0 {name=l_MNDL3_2640_1300 sig_type=std_logic lab=VSS}
T {late, copy of early} 2660 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 1200 0 0 {name=MPDL4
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
C {devices/lab_pin.sym} 3060 1170 0 0 {name=l_MPDL4_3060_1170 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 1200 0 0 {name=l_MPDL4_3020_1200 sig_type=std_logic lab=wl_h}
C {devices/lab_pin.sym} 3060 1230 0 0 {name=l_MPDL4_3060_1230 sig_type=std_logic lab=wl_e}
C {devices/lab_pin.sym} 3060 1200 0 0 {name=l_MPDL4_3060_1200 sig_type=std_logic lab=VDD}
T {late, copy of early} 3080 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 1300 0 0 {name=MNDL4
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
C {devices/lab_pin.sym} 3060 1270 0 0 {name=l_MNDL4_3060_1270 sig_type=std_logic lab=wl_e}
C {devices/lab_pin.sym} 3020 1300 0 0 {name=l_MNDL4_3020_1300 sig_type=std_logic lab=wl_h}
C {devices/lab_pin.sym} 3060 1330 0 0 {name=l_MNDL4_3060_1330 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3060 1300 0 0 {name=l_MNDL4_3060_1300 sig_type=std_logic lab=VSS}
T {late, copy of early} 3080 1340 0 0 0.2 0.2 {}
