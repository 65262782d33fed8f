# Window and strobe timing on the extracted core

With the core drawn, the window gates lag their pins far more than on the
schematic. make inner-probes (window_edges with flat names, extracted core)
gives the early window open from 0.51 ns to 1.32 ns of the frame at tt and
from 0.73 ns to 1.49 ns at ss_cold, where the schematic opened it at 0.24 ns
at tt. Each of the four delay inverters gains about 30 ps from its 3.4 to
4.1 fF of wiring, and the weak opening pull-down drives 15 fF more on the
window gate line.

Attempts, each on the extracted netlist edited by hand, integrator and
window_edges decks at tt and ss_cold:

| Change | Early window opens at ss_cold | Zero-input difference (integrator) |
|---|---|---|
| none | 0.73 ns | -0.3 mV (ss_cold), +0.3 mV (tt) |
| delay inverters at twice the width | 0.63 ns | not run |
| and opening pull-down at 3 times | 0.45 ns | -4.1 mV (tt), -6.9 mV (ss_cold) |
| two delay inverters left out, pull-down as now | 0.53 ns at 85 C | +0.3 mV (tt), -0.45 mV (ss_cold) |

A fast opening edge lets the window conduct while the dump still holds O,
which moves the difference by millivolts, so the opening stays weak. Leaving
two inverters out is a change of the block's topology and was not made
without a review; it stays the next step.

The lag also moved the late window's closing step into the comparator's
evaluation. At tt the late window closed at 6.42 ns of the frame and the
comparator's clock rose at 6.51 ns, while INTL was still taking its closing
step, so decode_typical made 14 errors at code 32 with a zero-input
difference of 0.02 mV in the integrator bench, which reads the integrators
at 6.75 ns. Two of the comparator's strobe delay stages at L 0.45 um move its
clock to 6.79 ns at tt, and decode_typical then makes no error. The decision
at ss_cold and -40 C went from 2.00 to 2.36 ns against 2.5 ns.
