# testmux: detector path slower than 30 ps

The detector TG does not reach the 30 ps settling target at ss_cold. With the 100 ohm and 100 fF detector source and a 10 um by 0.5 um NMOS gate as the transconductor input, testmux_timing prints tau_vdet_ps of 47 at ss_cold and 46 at typical (schematic). Widening the PMOS from 8 um to 60 um moved it only from 69 ps to 43 ps.

The limit is the on-channel capacitance of the LVT PMOS, whose minimum length is 0.35 um. The channel of a 24 um device is about 70 fF, which the 100 ohm source must charge, and without any load on INP the path still settles in 37 ps. A standard PMOS at 0.15 um would have about half the channel charge for the same resistance, but its threshold at ss_cold leaves too little drive at 1.2 V, so we keep the LVT device at 24 um and 346 ohm and report the figure as unmet.

With the present transconductor input and the testmux_timing bench, which times from the middle of the 50 ps level edge, the figure is 72 ps at tt and 76 ps at ss_cold (schematic).
