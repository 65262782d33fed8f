# Comparator: decisions that alternate near the trip

Near its trip the extracted slice alternates its decisions from frame to
frame, so an 8-strobe count reads 4 over a band of levels (pending item
comparator_memory). The model bench measures the comparator's threshold
after a decision of 1 and after a 0 with charge held between the integrator
nodes. On the extracted core at tt the first lies 0.19 mV above the second
at the integrators on each of seeds 1 to 3 (`signoff sim ... model
--samples 3`), and the transistors' band of counts of 4 is 0.14 mV wide in
tester units.

To find where the memory sits, we ran eight frames of seed 1 at tt on the
extracted core with the same charge moved in every frame, 6 nA below the
single-decision trip, and saved every node. The decisions alternated
(1 0 1 0 1 0 1 0). At the rise of the comparator's clock in each frame:

| Previous decision | INTL less INTE | on | op | on less op |
|---|---|---|---|---|
| 1 | -2957 uV | 1.90134 V | 1.90101 V | 0.33 mV |
| 0 | -2965 uV | 1.90229 V | 1.90073 V | 1.56 mV |

The integrator difference moves by under 10 uV with the previous decision,
and the nodes of the bias, the DAC and the mux by under 0.1 mV before RST
falls. The StrongARM's output nodes do not: the clock edge lifts both about
0.1 V above VDD through the precharge devices, and their imbalance at that
moment changes by 1.2 mV with the state of the SR latch. That imbalance
starts the regeneration, so the previous decision shifts the trip.

The nodes agree to 20 uV until the clock starts to rise. While it rises,
the set and reset nodes behind the StrongARM's output inverters step up by
20 to 30 mV, and the step of set less that of reset is 0.9 mV after a 1 and
2.4 mV after a 0. The latch's input devices load set and reset by amounts
that follow the latch state, and the inverters' gate-drain capacitance
couples the unequal steps back into on and op.

A buffer of two inverters between the set and reset inverters and the
latch, added by hand to a copy of the extracted netlist (seed 1, tt), moved
the two thresholds from -2.894 and -3.089 mV to -2.891 and -3.062 mV at the
integrators, so their spread fell only from 0.195 to 0.171 mV. The latch's
load on set and reset is therefore not the main path, and the buffer was not
kept.

Not fixed yet. The next step is a comparator bench on the extracted cell
alone, with the latch state set by hand, that switches off one coupling at a
time (the wiring between on, op and the latch nodes, the clock's coupling
into on and op) until the threshold no longer follows the previous decision.
