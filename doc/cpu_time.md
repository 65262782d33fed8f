# CPU time of the trim search and the decode

The trim search drives one ngspice process for the whole search. Each step
resets the circuit inside RST and simulates 9.5 frames (95 ns): one settling
frame, the 8 decisions that the counter takes at the WIN_E rises, and the
WIN_E rise that samples the last of them. The models load once, and a reset
costs about 0.13 s.

## Measured

The figures come from the sign-off run of the whole project on the schematic
(`make check`, 2026-12-21, eight cores shared by all benches), before the
search measured the normal-mode trip at both codes.

| Run | Corner | Steps | CPU a step | CPU in all |
|---|---|---|---|---|
| trim, six seeds | tt | 23 to 37 | 14.5 to 15.4 s | 334 to 547 s |
| decode_trimmed, search and 64 frames | tt | 20 | 20 s | 403 s |
| decode_trimmed, search and 64 frames | ss_cold | 19 | 21 s | 398 s |
| decode_trimmed, search and 64 frames | ff_hot | 21 | 20 s | 411 s |
| trim_drift, search and four re-measured trips | tt | 38 | 16 s | 611 s |

The search now bisects the normal-mode trip at both codes it measured in test
mode, so that it can refer the test-mode trip to VDET. That adds one
bisection of 5 steps, and a search plans 31 steps instead of 26.

## Against the budget

A search must stay under 6 minutes of one core. At about 15 s a step, 31
steps take about 7.8 minutes, so the budget is missed by about 30%. The
settling frame of each step stays (see the failure note on it), and the
brackets of the SAR code and its neighbour reach the largest LSB of the
corners, so that an ss_cold part pays no bracket move. The search has not
been timed on an extracted core, which is not drawn yet.

The whole sign-off run of both configurations took 1238 s of wall time and
5942 s of CPU on eight cores. On two cores the same CPU time needs about
50 minutes.
