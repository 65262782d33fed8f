* integrating capacitors of whaslice_core as drawn in the caps cell
.subckt caps INTE INTL VSS
xce INTE VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=2 m=2
xcl INTL VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=2 m=2
.ends
