* comparator with continuation lines, as xschem writes it
.subckt comparator VDD VSS STROBE INP INM OUT
XM0 tail clk VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2
+ mult=1 m=1
XM1 xn INP tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2
+ mult=1 m=1
XM2 xp INM tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2
+ mult=1 m=1
XM3 on op xn VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
.ends
