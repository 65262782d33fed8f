# Settling frame of a search step

A trim search step simulates 9.5 frames: one settling frame after the reset,
the 8 decisions that the counter takes, and the WIN_E rise that samples the
last one. At about 16 s of one core a step at tt (20 to 30 steps a search,
`tclsh tester/trim.tcl -drift tt 0` and the six seeds at tt, schematic), a
search takes 5.5 to 8 minutes against the 6-minute budget. Dropping the
settling frame would cut a step by a tenth.

We read the decision of frame 0 beside frames 1 to 8 at code 33, tt, seed 0,
at test levels from -0.8 to -0.2 mV (a scratch deck on the search fixture,
schematic). Away from the trip all nine agree. At -0.3 mV, within about
30 uV of the trip, frame 0 and frame 2 read 0 while the other seven read 1,
so the first frames after the reset are not yet the part's steady decision
near the trip, which is where the bisection spends its steps. The settling
frame stays. The budget row stays open in signoff/pending.
