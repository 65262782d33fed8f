# Dump off before the window opens

The dump stays on for 66 ps (early) and 74 ps (late) after each window gate has fallen through half supply (window_edges, tt, schematic). During that overlap the integrator sees VRST through two switches, and in a scratch copy with an injected offset about 17% of the integrator's distance from VRST was lost at the late opening. We fed the dump NAND from two small, lightly loaded copies of the window gates (x_e and x_l, 2 um NMOS and 4 um PMOS), so that the dump turned off about 17 ps before each window gate reached half supply.

The gain match became 9.5% at tt, 10.4% and 10.2% at 1.9 V and 1.7 V, 23% at ss_cold and 7.8% at ff_hot, and the zero-input difference -1.6 mV at tt (integrator figures through a scratch copy, schematic). O floated between the dump and the window, rose by about 200 mV, and the transconductor current of the float, which still carries the early level, was handed to the late window.

The openings keep their make-before-break. The loss at the opening is the same for both windows as long as the integrators start from the same level, so the remaining term is the trim DAC's drift between the two openings.
