# Changeover order of the test mux

Three orderings of the VTEST and VREP switches were tried before the present one.

- Break before make with matched gate drivers. While neither switch held inp, the turn-off charge of the 8 um test switch lifted inp by 68 mV. The pair saturated, and the transconductor's recovery put 7.2 mV more on the late integrator than normal mode did (integrator, tt, schematic).
- A 4 um PMOS dummy on inp, gated with the test switch, to return the charge that the replica switch draws. It fed the same floating node and made the difference 14 mV. We removed it.
- Cross-coupled OAI drivers, each switch turning off only once the other gate had fallen. The order was right, but each gate waited for the other's full swing, and the test switch went off 22 ps after the late window switch came on at tt.

The select now comes from a NAND of the latch and the third delay stage. The replica side goes through a NAND that also waits for the test NMOS gate, so at the rise of RST the replica switch turns off only once the test switch is on. The test side goes through a 0.5 um always-on pass gate, so in the gap the test switch turns off about 50 ps after the replica switch is on. Both switches then share their charge with a held inp at both edges, and VTEST no longer drifts.

From the schematic, the integrator bench prints mode_difference_mv of 0.009 at tt, 0.048 at ss_cold and 0.024 at ff_hot. testmux_timing prints test_off_before_late_ps of 67 at tt, 100 at ff_hot and only 5 at ss_cold. The ss_cold margin is thin, and the test-path gain at ss_cold (0.72) is still below 0.8.

With mismatch, the mode difference still moved by up to about 0.4 mV from seed to seed at tt (trim, six seeds), and two seeds missed the after-trim limit. Halving the VTEST and VREP PMOS to 4 um brought ss_cold's difference to 0.044 mV and the worst seed from 0.225 to 0.216 mV, at a test-path gain of 0.71 at tt and 0.60 at ss_cold (integrator bench, schematic). The after-trim row stays open.
