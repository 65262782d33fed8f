# A fractional slot put comparator devices off the grid

The two long-channel strobe delay stages (L 0.45 um) first took a quarter of
a 1.455 um slot more on each side, which put their centres off the 5 nm
grid. Netgen matched the comparator extracted from Magic's .mag, but the
core's GDS, which the sign-off extracts, split the wiring of those stages:
LVS reported four extra nets at the strobe buffer. The slot procedure now
rounds each centre to the 5 nm grid, and LVS matches.
