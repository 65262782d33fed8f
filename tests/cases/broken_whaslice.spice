* A slice whose only device names a model that no library defines, so that
* loading it must fail.

.subckt whaslice VDD VSS VDET VREP VTEST VRST WIN_E WIN_L STROBE RST TEST_EN
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DOUT
M1 DOUT VDET VSS VSS undefined_nmos W=1 L=1
.ends
