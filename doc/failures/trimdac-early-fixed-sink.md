# Fixed sink moved to the early side

With the steering switches cascoded and the 4 um pass, the zero-input difference at code 32 was -0.76 mV at tt with the fixed two-unit sink on the late side, -0.68 and -0.77 mV at 1.7 and 1.9 V, -0.89 mV at ss_cold and -0.80 mV at ff_hot (integrator, schematic, include's reltol). The difference no longer followed supply, but it sat about 2.5 LSB off centre.

We moved the two-unit sink to the early side. The difference became -0.19, -0.12 and -0.21 mV at 1.8, 1.7 and 1.9 V at tt, -0.27 mV at ss_cold and -0.25 mV at ff_hot, which misses 0.2 mV at 1.9 V. A three-unit sink on the early side gave -0.04, +0.03 and -0.07 mV at tt with the 20 um sinks. With the 18.6 um sinks it gives +0.004, +0.067 and -0.029 mV at 1.8, 1.7 and 1.9 V at tt, -0.063 mV at ss_cold and -0.076 mV at ff_hot (integrator at reltol 1e-6, schematic), and it is now in the schematic.
