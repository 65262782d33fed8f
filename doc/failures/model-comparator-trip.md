# Model: comparator trip for the untrimmed offset

The model's untrimmed offset is the zero-input integrator difference less the
comparator trip, both at code 32 and both in integrator volts. The first
attempts to measure the comparator trip missed model_agreement.

- Ideal sources holding INTE and INTL, the difference bisected on one
  decision (schematic core, tt, seed 3, by hand): the model's untrimmed
  test-mode trip was 2.655 mV against 2.465 mV on the transistors, an error
  of 0.19 mV in tester units. The comparator's kickback onto the 276 fF
  integrating capacitors moves its trip, and sources of zero impedance hide
  it. The trip was -3.54 mV with the sources and -3.07 mV with the
  capacitors in place.
- A current source between the integrator nodes, active from the fall of
  RST to before the strobe, with the capacitors in place (same part): the
  error fell to 0.070 mV.
- The same on the extracted core, three seeds at tt (`signoff sim ... model
  --samples 3`): 0.16, 0.08 and 0.16 mV, the model's trip always below the
  transistors'. Near its trip the extracted slice alternates its decisions
  (pending item comparator_memory). With the injection held, seed 1 gave
  0 1 0 1 0 1 0 1 over at least 12 nA (about 0.19 mV at the integrators)
  below the single-decision trip and all ones 3 nA above it. The single
  decision found one edge of that band, and the transistors' bisection
  stopped at the first count of 4, anywhere in it.

Fix: the comparator trip is now the mean of two thresholds, one after a
decision of 1 and one after a 0, which a strong injection in frame 0 sets.
The transistors' trip is the middle of the band of counts of 4, whose two
edges are bisected.
