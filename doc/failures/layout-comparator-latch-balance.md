# Unbalanced latch nodes left DOUT stuck at ss_cold

The comparator was first drawn as two device rows with a metal3 track a net
in one list. On the extracted core, on carried 16.5 fF of wiring and op
18.4 fF, op sat beside clk (4.7 fF against 0.6 fF for on), and INP coupled
1.5 fF to xp against 0.5 fF for INM. At ss_cold and -40 C the decision bench
left DOUT at 1 in every frame, even with INTE 1.8 mV above INTL. Adding
1.9 fF from on to VSS by hand in the extracted netlist made the comparator
follow its inputs again, so the latch-node imbalance set the decision.

Reordering the tracks so that each input lies between the tail and its own
drain, and each latch node beside its own SR input, left on and op 1.9 fF
apart. The comparator was then redrawn as two mirror images about its input
quad (layout-comparator-crossover-layers.md has the one layer choice that
failed there): on and op now carry 13.44 and 13.46 fF, and INTE and INTL
couple to each comparator net within 0.07 fF of each other.
