# Dump switch missing in the 100 ps gap

With each window PMOS gate driven by one inverter from its pin and the dump gate made as a NAND of the two window gates, the dump gate fell only to 0.7 V in the gap at typical, so the dump switch barely conducted. A bit-0 pulse left O about 2 mV high when the late window opened, and 23% of the pulse ended on the late capacitor (one-pulse probe at tt, schematic). Two things shrank the gap. The kit buffers in the tester fixture rise and fall with different delays, which left 57 ps between WIN_E falling and WIN_L rising at typical and 36 ps at ss_cold, and a symmetric inverter opens a window as fast as it closes one.

We deskewed every fixture channel so that the pins carry the frame times at typical, and gave the window gate inverters a strong pull-up and a weak pull-down. A window now closes fast and opens about 60 ps later, the dump NAND sits between them, and the dump gate reaches 0 V for about 100 ps at typical.
