# Equal window lengths leave the gain match above 2%

With equal gate drivers the late window was 8.5 ps longer than the early one at tt, 15.6 ps at ss_cold and 5.6 ps at ff_hot (window_edges, schematic). Most of it comes from the late opening, which ran 11 ps ahead of the early one at tt. WIN_E also drives the test mux, so its edge is slower, and the two window gates load the dump NAND differently. Swapping the NAND inputs or splitting the NAND into two mirrored stacks moved the late opening earlier still.

We weakened the late gate's opening pull-down MNPL from W 0.65 um to 0.60 um. The windows now differ by -1.1 ps at tt, 4.8 ps at ss_cold and -2.7 ps at ff_hot. window_gain_match fell from 4.4% to 2.4% at tt, from 6.8% to 5.0% at ff_hot and from 6.7% to 5.2% at tt, 1.9 V, and rose from 0.45% to 1.7% at ss_cold (integrator, schematic).

The rest is the trim DAC output node, which trails the late integrator at the read-out (see "Half-size dummies on the integrators"). With ideal DAC sources and equal window lengths the early window gains about 1% less than the late one, from the different history at the two openings. Next step: the trim DAC steering switch and sink, then the integrator dummies.
