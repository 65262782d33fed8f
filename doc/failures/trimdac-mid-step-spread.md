# Mid-scale step over mismatch seeds

The step from code 31 to 32 is 0.716 to 1.348 LSB over six seeds at tt
(trimdac_steps, dac_mid_step, schematic), sigma 0.205 LSB. The first
circuit's sinks at L 18.6 um gave 0.699 to 1.362 LSB, sigma 0.215 LSB. The
step error is 2 sqrt(63) sigma_unit Iu, so this is a unit sigma near 2.6%
for the W 0.9 um, L 20 um unit, twice the 1.3% that was expected and well
above the 0.5% of the plan.

At the tt LSB of 0.274 mV, a step of 1.35 LSB leaves a residual of up to
0.205 mV after the search (half the step plus 20 uV) on a part whose offset
falls at that transition, against 0.2 mV.

## Next step

A unit of four times the area halves the step sigma. The replica is the
same cell, so the gate line grows by the same factor. The start-up bench now
settles in 1.0 us at ss_cold with both VRST cases, which leaves room for
about twice the line capacitance, so a unit of W 1.8 um, L 20 um is the
first candidate.
