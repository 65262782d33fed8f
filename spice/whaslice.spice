* whaslice: decision slice with bias, trim DAC and test mux

.subckt whaslice VDD VSS VDET VREP VTEST VRST WIN_E WIN_L STROBE RST TEST_EN
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DOUT

xmux VDD VSS TEST_EN WIN_E RST VDET VTEST VREP INP testmux
xcore VDD VSS INP VREP VRST WIN_E WIN_L STROBE RST INTE INTL DOUT VBN VPC VCN whaslice_core
xbias VDD VSS VBN VPC VCN VDAC bias
xdac VDD VSS RST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 INTE INTL VRST VDAC trimdac

* WIRE LOADS
cw_inp INP VSS 3f
cw_vrep VREP VSS 5f
cw_vrst VRST VSS 5f
cw_vdac VDAC VSS 10f
cw_vcn VCN VSS 5f
cw_vpc VPC VSS 5f
cw_vbn VBN VSS 5f
cw_dout DOUT VSS 3f

.ends
