# Weight of the dump gap on the test-mode changeover

The plan hides the test-mode changeover in the 100 ps dump gap and asks INP to settle there with a time constant of 30 ps or less. Both assume that the integrators do not see what INP does in the gap. We measured the opposite. A 1.5 fC charge put on VDET in normal mode moves the integrator difference by the following multiple of what the same area on INP moves as a level in the early window, with the late window counted positive (tt, frame 1, schematic):

| Charge at (pin time) | Weight |
|---|---|
| 14.60 ns, early window | -1.15 |
| 14.80 ns | -0.54 |
| 14.90 ns | -0.11 |
| 15.00 ns, start of the gap | +0.38 |
| 15.05 ns, middle of the gap | +0.64 |
| 15.10 ns, end of the gap | +0.94 |
| 15.20 ns | +1.18 |
| 15.80 ns, late window | +1.09 |

test_path now prints the middle-of-the-gap figure as gap_weight (0.61 at tt, schematic).

As a last attempt we placed the changeover where the weight crosses zero (the replica gate starting to fall at 14.89 ns, test gate 15 to 25 ps later, gates from timed sources, exploration only). The 16 um pair gave +0.176 and +0.148 mV on seeds 0 and 4 at tt and a test-path gain of 1.03 to 1.05, but the figure moved by about 0.08 mV per ps of skew. The 4 um pair gave -0.178 and -0.064 mV. Settling INP faster does not help either, because the weight of the residue depends on where it falls and not on how fast it decays.

The cause is the transconductor's slow mirror (finding V3), which spreads each window edge over some 300 ps at the input, so the dump gap blocks nothing at the input. A changeover leaves an area on INP of its charge mismatch times the charge-resistance product of the switch (about 6.5 mV ns per side for an LVT PMOS at 0.35 um, whatever its width). A 1% width change of the replica PMOS moves the mode difference by 0.05 to 0.09 mV at tt, and the kit's PMOS LVT mismatch (10.9 mV um) gives the 4 um pair about 2% rms of its overdrive.

We keep the present mux. No choice of size, order or timing of its switches brought the six seeds within 0.08 mV without also moving the balance by more than 0.1 mV at ss_cold or ff_hot. The mode difference has to be re-measured once the mirror of the transconductor settles within the gap (gap_weight near 0). With such a transconductor, the replica switch can be made wide enough for a time constant near 30 ps, so that the residue decays inside the gap, provided its turn-off at the rise of RST no longer dumps charge into VTEST. That needs a two-step changeover at the rise of RST, which changes the frame timing and goes to a design review.
