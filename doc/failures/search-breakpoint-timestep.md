# Timestep too small at a clock edge with a 20 ps step limit

The first decode run on the stand-in slice limited the step to 20 ps for the Gaussian pulses and stopped at 165.94 ns with "Timestep too small" (timestep 2.5e-23 s). The time is the start of a WIN_L fall, a breakpoint of the ideal clock source, and the same run failed without pulses at another clock breakpoint. It ran through with a 10 ps or a 25 ps limit and with no limit. We limit the step to 10 ps in the pulsed run, and every step of the search treats "Timestep too small" as a failed simulation rather than a count.
