# winsw: dump pulse lost in the gap

The first phase driver interlocked the dump with both windows through a four-input gate and a chain of inverters, so that the dump turned on only after the window NMOS gates had fallen. At about 50 ps a stage at typical and 70 ps at ss_cold, the dump-on edge arrived after WIN_L had already risen, and the dump gate only dipped to 0.7 V before the late window opened. The window gates also opened 300 to 400 ps after the pins.

The cause was logic depth against a 100 ps gap. We now take the window PMOS gate from a NAND of the pin and the dump gate, so a window closes one gate after its pin and opens one gate after the dump PMOS is off, and the dump gate is a NAND of the two input inverters.

That version still lost the dump at ss_cold when the pins were driven by buf_4, whose falling edge lags its rising edge and so shortens the gap at the pins. The input inverters now have a high threshold (0.42 um NMOS, 3 um PMOS), which holds the dump a little into each window edge. In testmux_timing (schematic, buf_2 drivers) the dump conducts from 1.08 to 1.40 ns at typical and from 1.11 to 1.50 ns at ss_cold, and 0.008% or less of an early-window charge reaches the late capacitor. With buf_4 drivers it is 0.05% or less. The price is window length. The windows now open 0.32 ns (typical) to 0.42 ns (ss_cold) after their pins and close 0.08 to 0.10 ns after them, so each is 0.75 to 0.76 ns long at typical and 0.66 to 0.68 ns at ss_cold, and the late one is 12 to 19 ps shorter than the early one. A faster opening path is the next step.

This interlock was later replaced, because opening each window 0.3 to 0.4 ns after its pin made the windows about 0.7 ns long and put the pulses off their centres. The note "Dump switch missing in the 100 ps gap" describes the present gate drive.
