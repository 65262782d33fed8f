# Slow code-63 current after a late VRST

With VRST ramped 1 us after a 10 ns supply ramp, the start-up bench read a
settling time of 6.35 us at ss_cold (startup with ramp=10n, schematic, the
default reltol). The tail and VDAC had settled within 1 us, while the
code-63 current drifted by 3 to 5% for several microseconds. The current is
read as a 0.2 mV drop on the 100 ohm probe resistor at 1.2 V, which the
default reltol of 1e-3 does not resolve. At reltol 1e-6 the same case is
within 0.06% of its operating point 1 us after VRST arrives.

The bench now sets reltol 1e-6. The same case reads 1.29 us at ss_cold,
1.26 us at tt and 1.22 us at ff_hot, and the sign-off ramp reads 0.79, 1.00
and 0.85 us (schematic).
