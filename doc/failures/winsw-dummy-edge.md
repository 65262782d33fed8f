# Matched dummy edge before the early window

The late window opens about 170 ps after the early window closes, while the early window opens after several nanoseconds of dump, so O and VRST start from different states (o_open_difference_mv -7.9 at tt, -12.0 at ss_cold, -6.6 at ff_hot, window_edges, schematic). We added a copy of the window switch from O to a 200 fF MIM node with its own reset, driven by a NAND of an arming latch (set by RST, cleared by WIN_E), the inverted RST and the inverted WIN_E pin, and made the dump a three-input NAND. The dummy was meant to close one gap before the early window opened.

The dummy closed about 145 ps before the early gate crossed half supply, against 166 ps between the early closing and the late opening, but the three-transistor stack of the dump NAND held the dump gate at 0.4 V in the real gap, so the dump barely conducted there. The early window grew to 950 ps against 929 ps for the late one, and the gain match became 8.2% at tt and between 2.9% and 35% at the other corners and supplies (integrator figures through a scratch copy, schematic).

The spacing of the dummy edge follows gate delays, while the real gap follows the 100 ps between the pins, so the two can only be matched at one corner. Next step: a dummy edge timed from a tester channel of its own, and a dump that keeps a two-input drive (the dummy gate combined ahead of the NAND).
