# Half-size dummies on the integrators

Each window switch steps its integrator by -19 to -20 mV as it opens and by +39 to +40 mV as it closes (window_edges, tt, schematic). The trim DAC output nodes me and ml follow INTE and INTL through their 1 um steering switches. At the read-out, 0.25 ns after the late window closes, ml still trails INTL by 18.5 mV while me trails INTE by 7.6 mV (dac_lag_late_mv, dac_lag_early_mv), and at ff_hot the late lag is 25.3 mV. That unsettled charge, and about 4 uS of DAC output conductance, put the late window ahead by an amount that follows supply and corner. With the DAC replaced by ideal current sources of the same size the zero-input difference was -0.63 mV at 1.8 V and -0.66 mV at 1.9 V at tt, and with the DAC removed it was -0.45 and -0.48 mV (integrator figures through a scratch copy, schematic), against 0.09 and 0.71 mV with the DAC.

We put a W 5 um, L 0.35 um LVT PMOS dummy with source and drain on each integrator, driven by n_e or n_l, and made the n_e and n_l inverters three times wider. The steps at the closing fell from +39 mV to about +3 mV. The zero-input difference became -0.71 mV at 1.8 V and -0.83 mV at 1.9 V at tt, so it hardly moved with supply, but it lost the centring that the late step had given it, and decode_typical at tt made 27 errors. With the DAC's fixed two-unit sink moved from the late to the early integrator as well, the zero-input difference was -0.08, -0.15 and -0.24 mV at 1.7, 1.8 and 1.9 V at tt, -0.65 mV at ss_cold and 0.11 mV at ff_hot, and decode_typical at tt made no errors. The gain match was then 4.4% to 7.3%, worse than without dummies, because the DAC's lag and conductance still act on the level itself. The window dummies cost 8% of the integrator gain, and dummies on the reset switches as well 16%.

The dummies are not in the schematic. They can land together with the trim DAC change: steering switches that settle well inside 0.25 ns, a sink with higher output resistance, and the fixed two-unit sink on the early integrator.
