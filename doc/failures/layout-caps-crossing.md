# Crossing of the integrator routes in the capacitor quad

In the 2 x 2 common-centroid quad the INTE and INTL units sit on opposite diagonals, so one route must cross the other. The first cut ran INTE on metal4 and INTL on a 1.6 um metal5 track. It was clean in Magic's full rules and in the kit's KLayout deck, and LVS matched, but Magic's extraction of the cell gave 12.29 fF from INTE to VSS and substrate against 13.04 fF for INTL. The 0.75 fF difference (0.37% of the 200 fF integrator) came from the wide metal5 track over the substrate.

We then put both tracks on metal4 and let each net cross under the other's track on a short metal3 hop. Magic's full rules gave 29 errors. Rule capm.11 keeps unrelated metal3 1.34 um from the MIM top plate, and the hop's via3 landings were drawn without the metal3 and metal4 overhang that the via3 rules need. Meeting capm.11 would have added about 1.7 um to the channel height.

The drawn cell keeps both tracks on metal4 and gives each net one metal5 hop of the same length over the other's track. The extraction then gives 12.51 fF for INTE and 12.61 fF for INTL, with 2.52 fF between them, at a channel 2.1 um taller than the first cut. These are Magic extraction figures of the caps cell alone, not schematic figures.
