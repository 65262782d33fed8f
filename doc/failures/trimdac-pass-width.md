# Wider pass switch with the steering switches at VDD

We widened the LVT PMOS of each trim DAC pass switch (MBE, MBL) from 1 um to 8 um and kept the steering switches with their gates at VDD. The lag of ml behind INTL at the read-out fell from 19.3 mV to 3.0 mV (window_edges, tt, schematic), and the gain match was under 2% at the three corners. The zero-input difference at code 32 still moved with supply, at -0.78, -0.35 and -0.29 mV for 1.7, 1.8 and 1.9 V at tt, and it was -1.02 mV at ss_cold and -0.72 mV at ff_hot (integrator, schematic, the include's reltol).

The cause is the steering switch. With its gate at VDD and its source near 1.16 V, it sat between triode and saturation (31 mV across bit 5 at tt), so each sink node, about 20 fF per side, followed ml through it with a time constant near 0.6 ns. How much of the closing step the sink nodes took back before the read-out depended on the gate overdrive, which is VDD.

With the steering switches saturated and their gates at VRST (see "Trim DAC range after the cascoded steering"), the 8 um pass put the late gain 1.6% below the early one at tt and 2.0% below it at tt, 1.7 V (integrator, schematic, include's reltol). A 4 um pass settles ml to within about 1 mV of its DC drop at the read-out and keeps the gain match at 1.4% or less, so the pass is now 4 um.
