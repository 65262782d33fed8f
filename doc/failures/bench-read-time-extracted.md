# Benches read the integrators before the late window had closed

The integrator, one_pulse and test_path benches read INTE and INTL at 6.5 ns
of frame 1, and window_edges stopped at 6.55 ns. On the extracted core the
late window closes at 6.58 ns at ss_cold (make inner-probes), so those
benches read INTL while it still integrated: the integrator bench gave a
zero-input difference of 18.5 mV and a gain match of 11% at ss_cold. They now
read at 6.75 ns and window_edges runs to 7 ns; at ss_cold the difference then
read 1.1 mV and later, with the fixed sink centred, 0.48 mV.
