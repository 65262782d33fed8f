# An isolated pattern bit on VTEST could not be decided in 4.5 ns

The first co-simulated run counted the decisions of frames 1 to 8, whose
pattern bits are 0 0 0 0 0 1 0 0, with VTEST stepping 100 mV below VREP for a
1 and 100 mV above it for a 0 (cosim bench, schematic bias, trim DAC and test
mux with the extracted core). At ss_cold every decision was 0, so the count
held no one at all. A probe of the same run showed VTEST at +2.0 mV against
VREP in the middle of frame 6's early window, and the integrator difference
at -16.8 mV there. At tt the same frame happened to decide 1.

The pattern steps at frame time 6.0 ns, 4.5 ns before the middle of the next
early window, and the pin settles through the tester's 1 kohm into the 5 pF
on VTEST with about 6.3 ns. From a settled run of the other value the level
then sits within a few percent of VREP, whatever its amplitude, so the first
bit after a run decides either way. A larger level does not help.

The bench now counts frames 6 to 13 (bits 1 0 0 0 0 0 1 1). Frames 7 to 11
and frame 13 are settled, so every corner sees at least one 1 and five 0s.
Frames 6 and 12 may go either way, which the check tolerates because it
compares the counter with the decisions DOUT actually took.
