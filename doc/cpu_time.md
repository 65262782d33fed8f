# CPU time of the trim search and the decode

The trim search drives one ngspice process for the whole search. Each step
resets the circuit inside RST and simulates 10 frames (95 ns): one settled
frame, the 8 decisions that the counter takes at the WIN_E rises, and the
counter's one-frame latency. The models load once, and a reset costs about
0.13 s.

## Measured

| Run | Corner | Steps | Frames a step | CPU a step | CPU in all |
|---|---|---|---|---|---|
| decode_trimmed, `signoff sim`, schematic | ss_cold | 46 (26 planned, 20 bracket moves) | 10 | 22 s on average, 15 to 24 s | 1030 s, of which the decode took 180 s for 66 frames |
| `make trim SEED=3 CORNER=tt`, schematic | tt | 41 (26 planned, 15 bracket moves) | 10 | 17 s on average | 704 s |

Both runs shared the machine's eight cores with other simulations, so the
figures are upper bounds for one core. They were made before the test mux was
changed to connect the new source first, with a test-mode against normal-mode
difference of about 1.7 mV, which pushed the normal-mode bisection beyond its
bracket many times. A search whose trip points fall inside their brackets runs
its 26 planned steps.

## Against the budget

A search must stay under 6 minutes of one core. At about 18 s a step, 26 steps
take about 8 minutes, so the budget is missed by a third. Most of the cost is
the transient itself. The tester fixture sets reltol to 3e-5 and a 100 ps step
limit, the least accuracy that keeps the integrator difference within 20 uV
input-referred of a 2 ps run (see the note on the time step), and a step at a
10 ps limit took 25 s instead.

CI runs the search at three corners and on six mismatch seeds, nine searches
in all, in parallel with the other benches. `.ci/run` prints its wall time.
