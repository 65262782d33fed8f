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

Not fixed yet. The next step is a comparator bench on the extracted cell
that finds which capacitance of on and op follows the latch state (the
set and reset inverters' inputs or the wiring beside q and q_b), and then
a buffer between the StrongARM and the latch, or precharge devices that
hold on and op until the tail conducts.
