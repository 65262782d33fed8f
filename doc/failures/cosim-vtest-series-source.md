# A zero-volt source in series with the tester's VTEST output moved other benches

The pattern term on VTEST was first a behavioural voltage source between
Vtest_src and the tester's 1 kohm, which adds one node. With the term at 0 V,
test_path at tt gave a test-path gain of 0.759893 against 0.761497 with the
fixture as it was (schematic bias, trim DAC and test mux, extracted core).
The integrator nodes moved by about 1 uV, which is within the solver's
tolerance on 1.2 V nodes but shows in a gain taken from a 2 mV difference.

Guarding the term with `.if (vtest_pattern != 0)` kept the netlist unchanged,
but with `.if` in the deck ngspice no longer resolved the kit's parameters
(rrdl, cp1f and others), and the cosim run at ss_cold stopped in parsing.

The term is now a behavioural current source from ground into the VTEST
node, the Norton form of the same step through the 1 kohm, which adds no
node. test_path at tt then printed the same gains, mode difference and gap
weight as the fixture before the change, to every printed digit.
