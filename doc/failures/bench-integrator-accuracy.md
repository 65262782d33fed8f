# Integrator difference depends on the time step

The same frame gave an integrator difference of 2.29 mV with a 2 ps step limit, 2.05 mV with 10 ps and -1.03 mV with 50 ps. The default reltol of 1e-3 allows about 1.2 mV of error on a 1.2 V node, and the switch charge injection makes steps of 40 mV at every window edge.

The tester fixture now sets reltol to 3e-5. With a 100 ps step limit the difference then lands within 60 uV of the 2 ps result at the integrator, about 20 uV input-referred, and a 96 ns step of the trim search costs about 15 s of CPU instead of 25 s at a 10 ps limit.
