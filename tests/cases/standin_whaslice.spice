* Behavioural stand-in for the slice, for the tester's tests only. Its trip
* point at code k is standin_offset - (k - 32) x standin_lsb in both modes.
* Both parameters come from the netlist file that the test passes to the
* search, so a stand-in without them fails to load.

.subckt whaslice VDD VSS VDET VREP VTEST VRST WIN_E WIN_L STROBE RST TEST_EN
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DOUT

* CODE AND INPUT
Bcode code VSS V = u(v(TRIM0,VSS)-v(VDD,VSS)/2) + 2*u(v(TRIM1,VSS)-v(VDD,VSS)/2)
+ + 4*u(v(TRIM2,VSS)-v(VDD,VSS)/2) + 8*u(v(TRIM3,VSS)-v(VDD,VSS)/2)
+ + 16*u(v(TRIM4,VSS)-v(VDD,VSS)/2) + 32*u(v(TRIM5,VSS)-v(VDD,VSS)/2)
Bmode mode VSS V = v(TEST_EN,VSS)/v(VDD,VSS)
Bearly early VSS V = v(mode)*v(VTEST,VREP) + (1-v(mode))*v(VDET,VREP)
Blate late VSS V = (1-v(mode))*v(VDET,VREP) + {standin_offset} - (v(code)-32)*{standin_lsb}

* INTEGRATORS, 1 mS INTO 200 fF
Bint_e VSS int_e I = 1m*v(early)*v(WIN_E,VSS)/v(VDD,VSS) - 1m*v(int_e)*v(RST,VSS)/v(VDD,VSS)
Bint_l VSS int_l I = 1m*v(late)*v(WIN_L,VSS)/v(VDD,VSS) - 1m*v(int_l)*v(RST,VSS)/v(VDD,VSS)
Cint_e int_e VSS 200f
Cint_l int_l VSS 200f
Rint_e int_e VSS 1G
Rint_l int_l VSS 1G

* COMPARATOR, TRACKS DURING STROBE AND HOLDS
Bhold VSS hold I = 1m*v(STROBE,VSS)/v(VDD,VSS)*(v(VDD,VSS)*(0.5+0.5*tanh(max(-20, min(20, (v(int_l)-v(int_e))/1u)))) - v(hold,VSS))
Chold hold VSS 20f
Rhold hold VSS 1G
Bout DOUT VSS V = v(hold,VSS)
.ends
