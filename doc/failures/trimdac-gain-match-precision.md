# Resolution of the gain match in the integrator bench

The gain match compares two differences of about 2 mV between 1.2 V nodes, so 1% is 20 uV. The include's reltol of 3e-5 resolves about 36 uV there. For the same circuit at ss_cold the bench read 0.34% with its 100 ps maximum step and 3.67% with a 20 ps step, and moving the fixed sink by one unit moved the figure from 4.18% to 0.34% (integrator, schematic).

At reltol 1e-6 the figure is 1.25% with the 100 ps step and 1.21% with the 20 ps step, and reltol 1e-7 gives the same as 1e-6. The integrator bench now sets reltol 1e-6, which takes a run from about 15 s to about 40 s. The one_pulse bench has the same limit. At ss_cold it reads a late share of 0.03 mV at the include's reltol, so bit0_share comes out at 97.7%, and 0.013 mV at reltol 1e-6, which gives 99.0% (schematic).
