# The counter's read-out index stayed unknown when RST_N was low from time zero

The first co-simulation held RST_N low from t = 0 and released it in frame 1,
with ideal sources on WIN_E and DOUT in place of the slice (scratch deck,
Icarus through d_cosim, no corner). The count and DONE came out right, but SDO
sat at the dac_bridge's unknown level (half the supply) for all nine bits.
The RTL resets on the falling edge of RST_N, and Icarus saw no such edge
because the pin was already low when the run began. The count registers were
still cleared by the WIN_E rises during reset, but the read-out index is
clocked only by SCLK, which did not run before DONE.

The bench now starts RST_N high and pulls it low at 0.5 ns, as a tester's
reset pulse does, and the index is cleared on that edge. A flip-flop with an
asynchronous reset clears on the level in silicon, so this is a property of
the simulation start and not a bug in the counter.
