# Test mux changeover moved to the gap at the pins

The mux changes over behind the same four-stage delay as the window switches, so the replica gate crosses half supply at 15.23 ns and the test gate at 15.26 ns in frame 1 at tt (schematic). The transconductor's output lags its input, so the integrators weigh an input by its time at the pins more than by its time at the switches. A disturbance on INP at 15.2 ns counts as much as one inside the late window (weight 1.18 against 1.09, a 1.5 fC charge put on VDET, normal mode, tt, schematic), and the test level that is still on INP after 15.05 ns is what lowers the test-path gain to 0.71.

We took the select from the first WIN_E stage instead of the third. The replica switch then comes on 55 ps earlier, 6 ps after the early window switch is off (replica_after_early_ps, testmux_timing, tt, schematic). To go further, towards the dump gap at the pins (1.0 to 1.1 ns frame time), we drove the gates from timed sources.

- With the present 4 um switches and drivers, test_path gave a test-path gain of 0.75 to 0.80 and a mode difference from -0.177 to +0.246 mV over seeds 0 to 6 at tt (schematic), against -0.100 to +0.339 mV before. The whole set moved, but its range stayed near 0.42 mV.
- With the gates driven from timed sources (exploration only) so that the replica switch starts to turn on at 15.00 ns in frame 1, 8 um switches gave a test-path gain of 1.00 to 1.02 and a mode difference from -0.148 to +0.038 mV over the seven seeds (skew 28 ps). At the same timing ss_cold gave -0.22 mV and ff_hot +0.15 mV.

Moving the changeover earlier lowers its weight (0.38 at 15.00 ns, 0.64 at 15.05 ns) and brings the test-path gain close to 1, but the weight never reaches 0 inside the gap, so the charge mismatch of the pair still reaches the late window almost in full. The corner figures also show that the balance between the two switches depends on the device corner at a fixed timing. The next step is in "Weight of the dump gap on the test-mode changeover".
