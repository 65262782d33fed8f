# testmux_timing: time step too small at 2 ps

The first deck ran the transient with a 2 ps step and stopped at 16.5 ns with "timestep too small" on a mux gate node, with or without the detector step there. Gear integration and the usual tolerance options did not help, while 1 ps and 5 ps steps ran cleanly. We run the bench at 5 ps, and the measured instants are interpolated between points.
