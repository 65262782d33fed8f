* whaslice_core: transconductor, window switches, integrating capacitors, comparator

.subckt whaslice_core VDD VSS INP VREP VRST WIN_E WIN_L STROBE RST INTE INTL DOUT VBN VPC VCN

* TRANSCONDUCTOR AND SWITCHES
xota VDD VSS INP VREP O VBN VPC VCN ota
xsw VDD VSS WIN_E WIN_L RST O INTE INTL VRST winsw

* INTEGRATING CAPACITORS
* Two 100 fF units each, drawn as a 2 x 2 common-centroid array
xce INTE VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=2 m=2
xcl INTL VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=2 m=2

* COMPARATOR
* DOUT is 1 when the late integrator holds more charge
xcmp VDD VSS STROBE INTL INTE DOUT comparator

.ends
