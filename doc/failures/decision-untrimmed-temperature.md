# An untrimmed decision at ss_cold could not hold at both temperatures

The decision bench first ran the pattern at code 32. On the extracted core
the zero-input difference at ss_cold moves by about 1.1 mV at the
integrators between -40 and 85 C, while a 1 mV pulse moves them by about
0.7 mV there. With the fixed sink at two units on the late side the decision
held at -40 C (2.39 ns) and DOUT stayed low at 85 C; with three to five late
units it held at 85 C (1.82 to 1.86 ns) and stayed high at -40 C (extracted
netlist edited by hand, decision deck). No fixed sink serves both ends.

Every part is trimmed before it ships, so the decision bench now trims the
part at the corner and temperature where it runs, with the tester's SAR in
test mode (six steps), and times the pattern at the code found (`tclsh
tester/trim.tcl -decision`). The SAR's codes were 32 at -40 C and 34 at 85 C,
and the fixed sink is one unit on the early side, which centres the
difference at tt.
