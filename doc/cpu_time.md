# CPU time of the trim search and the decode

The trim search drives one ngspice process for the whole search. Each step
resets the circuit inside RST and simulates 9.5 frames (95 ns): one settling
frame, the 8 decisions that the counter takes at the WIN_E rises, and the
WIN_E rise that samples the last of them. The models load once, and a reset
costs about 0.13 s.

## Measured on the extracted core

The figures come from the clean-clone run of `.ci/run` on commit c43f3ea
(2026-12-22, the core drawn and extracted, capacitance only, eight cores
shared by all benches). A search step of 8 strobes took a median of 24.7 s
of CPU in that run, against 17 to 21 s in the run on 8752f0a, so the machine
ran at about 0.8 times the speed of that one. The whole run took 1756 s of
wall time and 12322 s of user CPU.

| Run | Corner | Steps | CPU a step (8 strobes, median) | CPU in all |
|---|---|---|---|---|
| trim, eight seeds | tt | 21 to 33 | 22.7 to 26.1 s | 426 to 743 s |
| decode_trimmed, search and 64 frames | tt | 23 | 25.2 s | 736 s |
| decode_trimmed, search and 64 frames | ss_cold | 21 | 25.7 s | 710 s |
| decode_trimmed, search and 64 frames | ff_hot | 12 | 25.3 s | 478 s |
| trim_drift, search and four re-measured trips | tt | 38 | 23.2 s | 733 s |
| decision, SAR and the pattern | ss_cold, -40 and 85 C | 6 | 19.7 to 21.8 s | 142 to 163 s |

The 64 frames of a decode take 156 to 170 s of it. A search plans 6 SAR
steps, the SAR code and its neighbour each to their first count of 4 (one to
three steps each), the band edges of either only while the pick between them
is still open (up to about six steps each), the untrimmed trip (one to five)
and, as the bench's own record, the normal-mode trip at the code kept, to the
centre of its band at 4 strobes (about nine steps of 6 frames). The decode
and the drift record skip the untrimmed and the normal-mode trips.

## Model, counter and flow benches

The figures come from the clean-clone run of `.ci/run` on commit 92cf914
(2026-12-21, extracted core, eight cores shared by all benches). Each is the
wall time of its run folder, from its first file to its last, with one
thread a run.

| Bench | Runs | Time a run |
|---|---|---|
| model (block runs, comparator thresholds, band edges of the transistors' trip) | three seeds at tt | 307 to 332 s, of which 143 to 159 s are the 11 band steps of 4 strobes |
| model_dac (bit weights, 64 model trips) | three corners and six seeds | 36 to 41 s |
| model_ber (noise estimate, gains, 200 000 model frames) | three corners | 22 to 25 s |
| cosim (slice in test mode with the counter in Icarus, 162 ns) | three corners | 88 to 92 s |
| flow (stock OpenROAD flow and two timing sessions) | one | 77 s |
| logic (two counter benches and the reset test in Icarus) | one | a few seconds |
| trim_drift (search and four re-measured trips of 4 strobes) | tt | 539 s |

The drift search runs at typical alone, where the part is trimmed. The model
bench and the drift record read their bisections from counts of 4 strobes,
which show the alternation near the trip as well as counts of 8, at about
14 s a step against 25 s. The whole run took 1392 s of wall time and 9794 s
of user CPU, about 82 minutes on two cores. The first run with the model,
the counter and the flow (commit a42742d), with the drift search at every
corner and 8-strobe counts, took 2277 s and 15084 s.

## Measured on the schematic

The figures come from the clean-clone run of `.ci/run` on commit 87d105c
(2026-12-21, schematic, eight cores shared by all benches). The machine ran
at about half the speed of an earlier run of the same searches that day, so
CPU seconds here are upper figures; the step counts are exact.

| Run | Corner | Steps | CPU a step | CPU in all |
|---|---|---|---|---|
| trim, six seeds | tt | 28 to 37 | 20 to 23 s | 623 to 819 s |
| decode_trimmed, search and 64 frames | tt | 25 | | 765 s |
| decode_trimmed, search and 64 frames | ss_cold | 24 | | 734 s |
| decode_trimmed, search and 64 frames | ff_hot | 26 | | 758 s |
| trim_drift, search and four re-measured trips | tt | 43 | 18 s | 777 s |

The search of that commit planned 31 steps: 6 for the SAR, 5 for the SAR code, 5 for its
neighbour, 5 for the untrimmed trip and 5 for the normal-mode trip at each of
the two codes. The normal-mode trip at the second code refers the test-mode
trip to VDET. A search whose SAR code is 32 reuses its trip for the untrimmed
one, and a trip beyond its bracket costs a further bisection.

## Against the budget

A search must stay under 6 minutes of one core. On the extracted core a
search of 21 to 33 steps took 7 to 12 minutes in the run above, so the
budget is missed (signoff/pending, search_cpu). The settling frame of each
step stays (see the failure note on it), and the brackets of the SAR code
and its neighbour reach the largest LSB of the corners, so that an ss_cold
part pays no bracket move.

Sign-off starts the benches in the order of their rows, so the drift search,
the longest single run, has its row first among the project's own rows, and
`make check` runs the two configurations side by side. `.ci/run` prints its
wall and CPU time and the median CPU of the trim bench's 8-strobe steps, so
that runs on machines of different speed compare.
