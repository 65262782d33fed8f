# winsw and testmux: slow window edges from a loaded buf_2

With the window NANDs, the latch gates and the select gate all on the WIN_E and WIN_L pins, a kit buf_2 gave 10 to 90% edges of 200 to 300 ps, and its rising edge was slower than its falling one. The 100 ps gap between WIN_E falling and WIN_L rising shrank to about 40 ps at the pins, and every stage after the pins slowed with it.

We cut each pin down to one input inverter and one NAND input in winsw and to one small inverter in testmux, the same on WIN_E and WIN_L. The pin edges are now about 50 ps at typical, and the two pins carry equal pulse widths within 4 ps.

The window and select logic was rebuilt later (notes "Dump switch missing in the 100 ps gap" and "Windows ahead of the signal path"). Each window pin of winsw now drives one small inverter, the first stage of the four-stage window delay.
