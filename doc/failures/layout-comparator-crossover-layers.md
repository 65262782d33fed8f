# Comparator layout: crossover layers

The mirrored comparator (layout/comparator.tcl) swaps the tracks of four twin
pairs at the axis: INP and INM, xn and xp, on and op, q_b and q. In each
crossover one net climbs on metal2 and its twin on metal4 over it.

We first alternated the order from pair to pair, the left net on metal2 for
INP and on, on metal4 for xn and q_b, so that no half would collect all the
metal2. On the extracted core (make layout, signoff extract, capacitance only)
this left xn at 9.96 fF of wiring against 9.86 fF on xp, 1.06 % apart, over
the 1 % allowed; on and op were 0.16 % apart.

The cause is the crossover itself. Metal2 at the axis lies 0.6 um from the
quad's inner drain columns and close to the substrate, so it carries about
0.09 fF more than the same path on metal4. Each order of the xn crossover
moves xn against xp by about 0.9 %, and the INP crossover below it adds
about 0.17 % more.

With the left net on metal2 in every pair, the two effects partly cancel:
xn 9.87 fF against xp 9.94 fF (0.72 %), on and op 0.13 %, set and reset
0.05 %. A further step, if more margin is needed, is a crossover that puts
half of each net's climb on each layer.
