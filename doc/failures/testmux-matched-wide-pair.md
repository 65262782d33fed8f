# Wide matched test and replica switches

The test-mode against normal-mode difference moves from seed to seed because the replica switch's turn-on charge and the test switch's turn-off charge cancel on INP only as well as the two PMOS devices match. With the 4 um pair, test_path prints a mode difference from -0.100 to +0.339 mV over seeds 1 to 6 at tt (schematic). Giving the two devices no mismatch at all (mult of 10000 on the four TG devices, everything else drawn as before) brings every seed to within 0.003 mV of the nominal figure, so the spread is the switches' own.

We widened both PMOS devices to 16 um (nf = 4, drain on INP), added an 8 um PMOS dummy on VREP to give back the charge that the replica switch takes from that pin, and drove the two gates from one select, the replica gate one stage ahead of the test gate. The larger area should halve the charge mismatch, and the faster INP node (tau_vrep_ps 49 instead of 125) should clear the residue sooner.

- With the logic drawn, the skew between the replica gate falling and the test gate rising came out at 32 to 70 ps, and test_path printed a mode difference of +0.36 to +2.3 mV at tt, seed 0 (schematic, eight sizings of the gate drivers), with a test-path gain of 0.82 to 0.89.
- With the four gates driven from timed sources instead (exploration only, 40 ps edges), the six seeds fell within -0.082 to +0.007 mV at a skew of 20 ps. The balance then moved by 0.025 to 0.04 mV per ps of skew, and at that fixed timing ss_cold gave -0.39 mV and ff_hot +0.22 mV, against 0.044 and -0.021 mV for the present mux.
- Each changeover now moves VTEST by about 2 mV and VREP by up to 6 mV, and the net charge left on VTEST by the rise of RST shifts the early-window level.

The cause is that a PMOS switch carries a charge-resistance product of about 6.5 mV ns per side whatever its width (LVT, 0.35 um). Widening the pair cuts the relative mismatch only as the square root of the area, while the charge that the skew and the corner leave uncancelled grows with the width. We keep the 4 um pair. The next step is the earlier changeover in "Test mux changeover moved to the gap at the pins".
