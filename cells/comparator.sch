v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -1200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -1160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -1120 0 0 {name=p3 lab=STROBE}
C {devices/ipin.sym} -200 -1080 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -200 -1040 0 0 {name=p5 lab=INM}
C {devices/opin.sym} -200 -1000 0 0 {name=p6 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 100 -800 0 0 {name=M0
L=0.15
W=6
nf=2
mult=1
ad=0.87
as=1.74
pd=6.58
ps=13.16
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -830 2 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 -770 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -800 0 0 {name=l3 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 120 -800 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {tail, sets the regeneration current} 40 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -800 0 0 {name=M1
L=0.5
W=8
nf=2
mult=1
ad=1.16
as=2.32
pd=8.58
ps=17.16
nrd=0.0363 nrs=0.0363
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -830 2 0 {name=l5 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 540 -770 2 0 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 500 -800 0 0 {name=l7 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 540 -800 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {input pair, 2 x 4 um: noise and 3.5 mV sigma} 460 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -800 0 0 {name=M2
L=0.5
W=8
nf=2
mult=1
ad=1.16
as=2.32
pd=8.58
ps=17.16
nrd=0.0363 nrs=0.0363
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -830 2 0 {name=l9 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 960 -770 2 0 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 -800 0 0 {name=l11 sig_type=std_logic lab=INM}
C {devices/lab_pin.sym} 960 -800 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {input pair, 2 x 4 um: noise and 3.5 mV sigma} 880 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -800 0 0 {name=M3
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
C {devices/lab_pin.sym} 1380 -830 2 0 {name=l13 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1380 -770 2 0 {name=l14 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1340 -800 0 0 {name=l15 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1380 -800 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {NMOS latch} 1300 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -800 0 0 {name=M4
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
C {devices/lab_pin.sym} 1800 -830 2 0 {name=l17 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1800 -770 2 0 {name=l18 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1760 -800 0 0 {name=l19 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1800 -800 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {NMOS latch} 1720 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -800 0 0 {name=M5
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
C {devices/lab_pin.sym} 2220 -830 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -770 2 0 {name=l22 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 2180 -800 0 0 {name=l23 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 2220 -800 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {PMOS latch} 2140 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -540 0 0 {name=M6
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
C {devices/lab_pin.sym} 120 -570 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -510 2 0 {name=l26 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 80 -540 0 0 {name=l27 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 120 -540 2 0 {name=l28 sig_type=std_logic lab=VDD}
T {PMOS latch} 40 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -540 0 0 {name=M7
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -570 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -510 2 0 {name=l30 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 500 -540 0 0 {name=l31 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 540 -540 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {precharge} 460 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -540 0 0 {name=M8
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -570 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 -510 2 0 {name=l34 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 920 -540 0 0 {name=l35 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 960 -540 2 0 {name=l36 sig_type=std_logic lab=VDD}
T {precharge} 880 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -540 0 0 {name=M9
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -570 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -510 2 0 {name=l38 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1340 -540 0 0 {name=l39 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1380 -540 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {precharge, clears the pair drains} 1300 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -540 0 0 {name=M10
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 -570 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 -510 2 0 {name=l42 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1760 -540 0 0 {name=l43 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1800 -540 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {precharge, clears the pair drains} 1720 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -540 0 0 {name=MNON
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
C {devices/lab_pin.sym} 2220 -570 2 0 {name=l45 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 2220 -510 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 -540 0 0 {name=l47 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 2220 -540 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {isolates the StrongARM from the latch state, which would load one side more} 2140 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -280 0 0 {name=MPON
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
C {devices/lab_pin.sym} 120 -310 2 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -250 2 0 {name=l50 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 80 -280 0 0 {name=l51 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 120 -280 2 0 {name=l52 sig_type=std_logic lab=VDD}
T {isolates the StrongARM from the latch state, which would load one side more} 40 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -280 0 0 {name=MNOP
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
C {devices/lab_pin.sym} 540 -310 2 0 {name=l53 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 540 -250 2 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -280 0 0 {name=l55 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 540 -280 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {isolates the StrongARM from the latch state, copy} 460 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -280 0 0 {name=MPOP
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
C {devices/lab_pin.sym} 960 -310 2 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 -250 2 0 {name=l58 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 920 -280 0 0 {name=l59 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 960 -280 2 0 {name=l60 sig_type=std_logic lab=VDD}
T {isolates the StrongARM from the latch state, copy} 880 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -280 0 0 {name=MNQ0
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
C {devices/lab_pin.sym} 1380 -310 2 0 {name=l61 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1380 -250 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 -280 0 0 {name=l63 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1380 -280 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {SR latch, holds between strobes} 1300 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -280 0 0 {name=MNQ1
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
C {devices/lab_pin.sym} 1800 -310 2 0 {name=l65 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1800 -250 2 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1760 -280 0 0 {name=l67 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 1800 -280 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {SR latch, holds between strobes} 1720 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -280 0 0 {name=MPQ0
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
C {devices/lab_pin.sym} 2220 -310 2 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -250 2 0 {name=l70 sig_type=std_logic lab=q_s0}
C {devices/lab_pin.sym} 2180 -280 0 0 {name=l71 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 2220 -280 2 0 {name=l72 sig_type=std_logic lab=VDD}
T {SR latch, holds between strobes} 2140 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -20 0 0 {name=MPQ1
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
C {devices/lab_pin.sym} 120 -50 2 0 {name=l73 sig_type=std_logic lab=q_s0}
C {devices/lab_pin.sym} 120 10 2 0 {name=l74 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 80 -20 0 0 {name=l75 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 120 -20 2 0 {name=l76 sig_type=std_logic lab=VDD}
T {SR latch, holds between strobes} 40 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -20 0 0 {name=MNQB0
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
C {devices/lab_pin.sym} 540 -50 2 0 {name=l77 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 540 10 2 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -20 0 0 {name=l79 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 540 -20 2 0 {name=l80 sig_type=std_logic lab=VSS}
T {SR latch, other half} 460 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -20 0 0 {name=MNQB1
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
C {devices/lab_pin.sym} 960 -50 2 0 {name=l81 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 960 10 2 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l83 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 960 -20 2 0 {name=l84 sig_type=std_logic lab=VSS}
T {SR latch, other half} 880 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -20 0 0 {name=MPQB0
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
C {devices/lab_pin.sym} 1380 -50 2 0 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 10 2 0 {name=l86 sig_type=std_logic lab=qb_s0}
C {devices/lab_pin.sym} 1340 -20 0 0 {name=l87 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1380 -20 2 0 {name=l88 sig_type=std_logic lab=VDD}
T {SR latch, other half} 1300 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -20 0 0 {name=MPQB1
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
C {devices/lab_pin.sym} 1800 -50 2 0 {name=l89 sig_type=std_logic lab=qb_s0}
C {devices/lab_pin.sym} 1800 10 2 0 {name=l90 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 1760 -20 0 0 {name=l91 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1800 -20 2 0 {name=l92 sig_type=std_logic lab=VDD}
T {SR latch, other half} 1720 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -20 0 0 {name=MNB1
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
C {devices/lab_pin.sym} 2220 -50 2 0 {name=l93 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 2220 10 2 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 -20 0 0 {name=l95 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2220 -20 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {output buffer} 2140 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 240 0 0 {name=MPB1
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
C {devices/lab_pin.sym} 120 210 2 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 270 2 0 {name=l98 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 80 240 0 0 {name=l99 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 120 240 2 0 {name=l100 sig_type=std_logic lab=VDD}
T {output buffer} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 240 0 0 {name=MNBD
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
C {devices/lab_pin.sym} 540 210 2 0 {name=l101 sig_type=std_logic lab=q_bd}
C {devices/lab_pin.sym} 540 270 2 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 240 0 0 {name=l103 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 540 240 2 0 {name=l104 sig_type=std_logic lab=VSS}
T {dummy, balances the latch load} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 240 0 0 {name=MPBD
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
C {devices/lab_pin.sym} 960 210 2 0 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 270 2 0 {name=l106 sig_type=std_logic lab=q_bd}
C {devices/lab_pin.sym} 920 240 0 0 {name=l107 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 960 240 2 0 {name=l108 sig_type=std_logic lab=VDD}
T {dummy, balances the latch load} 880 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 240 0 0 {name=MNB2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 210 2 0 {name=l109 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 270 2 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 240 0 0 {name=l111 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1380 240 2 0 {name=l112 sig_type=std_logic lab=VSS}
T {drives 10 fF and a flip-flop D} 1300 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 240 0 0 {name=MPB2
L=0.15
W=2.6
nf=1
mult=1
ad=0.754
as=0.754
pd=5.78
ps=5.78
nrd=0.1115 nrs=0.1115
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 210 2 0 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 270 2 0 {name=l114 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1760 240 0 0 {name=l115 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1800 240 2 0 {name=l116 sig_type=std_logic lab=VDD}
T {drives 10 fF and a flip-flop D} 1720 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1400 0 0 {name=MPCB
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
C {devices/lab_pin.sym} 120 1370 0 0 {name=l_MPCB_120_1370 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l_MPCB_80_1400 sig_type=std_logic lab=clk_d}
C {devices/lab_pin.sym} 120 1430 0 0 {name=l_MPCB_120_1430 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 120 1400 0 0 {name=l_MPCB_120_1400 sig_type=std_logic lab=VDD}
T {strobe buffer, one small load on the pin} 140 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1500 0 0 {name=MNCB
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
C {devices/lab_pin.sym} 120 1470 0 0 {name=l_MNCB_120_1470 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 80 1500 0 0 {name=l_MNCB_80_1500 sig_type=std_logic lab=clk_d}
C {devices/lab_pin.sym} 120 1530 0 0 {name=l_MNCB_120_1530 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1500 0 0 {name=l_MNCB_120_1500 sig_type=std_logic lab=VSS}
T {strobe buffer} 140 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1400 0 0 {name=MPCK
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
C {devices/lab_pin.sym} 540 1370 0 0 {name=l_MPCK_540_1370 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l_MPCK_500_1400 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 540 1430 0 0 {name=l_MPCK_540_1430 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 540 1400 0 0 {name=l_MPCK_540_1400 sig_type=std_logic lab=VDD}
T {drives tail and precharge gates, two stages so the late window is off before the tail turns on} 560 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1500 0 0 {name=MNCK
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
C {devices/lab_pin.sym} 540 1470 0 0 {name=l_MNCK_540_1470 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l_MNCK_500_1500 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l_MNCK_540_1530 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l_MNCK_540_1500 sig_type=std_logic lab=VSS}
T {strobe buffer} 560 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1400 0 0 {name=MPCD1
L=0.45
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
C {devices/lab_pin.sym} 960 1370 0 0 {name=l_MPCD1_960_1370 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l_MPCD1_920_1400 sig_type=std_logic lab=clk_e}
C {devices/lab_pin.sym} 960 1430 0 0 {name=l_MPCD1_960_1430 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 960 1400 0 0 {name=l_MPCD1_960_1400 sig_type=std_logic lab=VDD}
T {strobe delay, L 0.45: the tail turns on after the late window's closing step has settled on INTL in the drawn core} 980 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1500 0 0 {name=MNCD1
L=0.45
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
C {devices/lab_pin.sym} 960 1470 0 0 {name=l_MNCD1_960_1470 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l_MNCD1_920_1500 sig_type=std_logic lab=clk_e}
C {devices/lab_pin.sym} 960 1530 0 0 {name=l_MNCD1_960_1530 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 1500 0 0 {name=l_MNCD1_960_1500 sig_type=std_logic lab=VSS}
T {strobe delay} 980 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1400 0 0 {name=MPCD2
L=0.45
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
C {devices/lab_pin.sym} 1380 1370 0 0 {name=l_MPCD2_1380_1370 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 1400 0 0 {name=l_MPCD2_1340_1400 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 1380 1430 0 0 {name=l_MPCD2_1380_1430 sig_type=std_logic lab=clk_d}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l_MPCD2_1380_1400 sig_type=std_logic lab=VDD}
T {strobe delay} 1400 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1500 0 0 {name=MNCD2
L=0.45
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
C {devices/lab_pin.sym} 1380 1470 0 0 {name=l_MNCD2_1380_1470 sig_type=std_logic lab=clk_d}
C {devices/lab_pin.sym} 1340 1500 0 0 {name=l_MNCD2_1340_1500 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 1380 1530 0 0 {name=l_MNCD2_1380_1530 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l_MNCD2_1380_1500 sig_type=std_logic lab=VSS}
T {strobe delay} 1400 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1400 0 0 {name=MPCD3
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
C {devices/lab_pin.sym} 1800 1370 0 0 {name=l_MPCD3_1800_1370 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 1400 0 0 {name=l_MPCD3_1760_1400 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 1800 1430 0 0 {name=l_MPCD3_1800_1430 sig_type=std_logic lab=clk_h}
C {devices/lab_pin.sym} 1800 1400 0 0 {name=l_MPCD3_1800_1400 sig_type=std_logic lab=VDD}
T {strobe delay, first of four stages} 1820 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1500 0 0 {name=MNCD3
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
C {devices/lab_pin.sym} 1800 1470 0 0 {name=l_MNCD3_1800_1470 sig_type=std_logic lab=clk_h}
C {devices/lab_pin.sym} 1760 1500 0 0 {name=l_MNCD3_1760_1500 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 1800 1530 0 0 {name=l_MNCD3_1800_1530 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 1500 0 0 {name=l_MNCD3_1800_1500 sig_type=std_logic lab=VSS}
T {strobe delay} 1820 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1400 0 0 {name=MPCD4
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
C {devices/lab_pin.sym} 2220 1370 0 0 {name=l_MPCD4_2220_1370 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 1400 0 0 {name=l_MPCD4_2180_1400 sig_type=std_logic lab=clk_h}
C {devices/lab_pin.sym} 2220 1430 0 0 {name=l_MPCD4_2220_1430 sig_type=std_logic lab=clk_e}
C {devices/lab_pin.sym} 2220 1400 0 0 {name=l_MPCD4_2220_1400 sig_type=std_logic lab=VDD}
T {strobe delay} 2240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1500 0 0 {name=MNCD4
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
C {devices/lab_pin.sym} 2220 1470 0 0 {name=l_MNCD4_2220_1470 sig_type=std_logic lab=clk_e}
C {devices/lab_pin.sym} 2180 1500 0 0 {name=l_MNCD4_2180_1500 sig_type=std_logic lab=clk_h}
C {devices/lab_pin.sym} 2220 1530 0 0 {name=l_MNCD4_2220_1530 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 1500 0 0 {name=l_MNCD4_2220_1500 sig_type=std_logic lab=VSS}
T {strobe delay} 2240 1540 0 0 0.2 0.2 {}
