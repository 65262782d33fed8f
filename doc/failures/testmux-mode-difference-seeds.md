# Test mux: changeover charge spread the test-mode difference over seeds

In production the tester keeps the code whose test-mode trip is smaller and
never sees a normal-mode trip. With the 4 um LVT test and replica switches,
the normal-mode offset at that code reached 0.215 mV on seed 8 at tt
(`tclsh tester/trim.tcl`, extracted core, commit 04abff0), against 0.2 mV.
test_path gave a test-mode against normal-mode difference of -0.225,
-0.142, -0.048, +0.149, -0.120, -0.116, -0.018 and -0.311 mV on seeds 1 to
8 (-0.118 mV without mismatch). The neighbouring code of seed 8 was within
0.1 mV in normal mode, so the trim range and step were not the limit.

## Cause

Giving one device of the mux no mismatch at a time (mult of 10000, every
other draw unchanged) showed where the spread sat. On seeds 1 and 8 the
replica PMOS carried -0.19 and -0.17 mV of it, the test PMOS +0.06 and
-0.06 mV, and the two NMOS halves under 0.01 mV.

The changeover's charge reaches the integrators whatever the timing inside
the gap. A 1.5 fC charge put on VDET in normal mode counts, against a level
in the late window (integrator decks on the extracted core, no mismatch):

| Charge at (pin time) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 14.8 ns | -0.95 | -1.29 | -0.70 |
| 15.0 ns | -0.20 | -0.81 | +0.05 |
| 15.1 ns | +0.27 | -0.37 | +0.53 |
| 15.2 ns | +0.64 | +0.08 | +0.57 |
| 15.3 ns | +0.97 | +0.66 | +0.95 |
| 15.5 ns | +1.36 | +1.18 | +1.19 |

The transconductor lags its input by about 0.3 ns, so the early window's
aperture at the input ends near 15.04 ns at tt, which no select taken from
the falling WIN_E pin can reach. The changeover (replica gate falling at
15.24 ns, test gate rising at 15.28 ns) and its residue, which decays
through the replica switch, fall where the weight is 1 or more.

Each switch's changeover charge, left uncancelled, is worth several
millivolts: a 16 um LVT replica against the 4 um test switch gave -5.5 mV,
and with standard-Vt switches 20% more width on one side moved the
difference by 0.55 to 0.6 mV at 8, 12 and 16 um alike. The two charges cancel
only as well as the devices match, and a PMOS's charge-resistance product,
which sets the area of its residue on INP, is L squared over the mobility,
whatever its width. A standard-Vt PMOS at 0.15 um with its well on VREP
(no body effect) has half the charge-resistance product of the LVT device
at its minimum of 0.35 um at tt (0.40 in a DC bench, 0.55 at ss_cold) and
half its mismatch coefficient (5.86 against 10.89 mV um).

## Attempts

All figures are test_path at tt on the extracted core with the bias, DAC and
mux on their schematics, seeds 1 to 8 unless named; a change of device type
in the mux changes the mismatch draws of every later device, so each
variant's seeds are draws of their own.

1. LVT switches as before with their wells on VREP: -0.215 to +0.222 mV,
   no better.
2. Standard-Vt PMOS, 4 um, wells on VREP: -0.147 to +0.031 mV, -0.041 mV
   without mismatch.
3. The same at 8 um: -0.070 to +0.038 mV, -0.008 mV without mismatch,
   +0.069 mV at ss_cold and -0.039 mV at ff_hot.
4. 16 um: +0.033 to +0.186 mV, +0.096 mV without mismatch and +0.218 mV at
   ss_cold. With the switches' mismatch removed, seeds 4, 5 and 8 still gave
   +0.133, +0.079 and +0.165 mV, following the gap weight of each seed: the
   window timing moves under a changeover whose charges no longer balance.
5. 32 um: +0.41 to +0.73 mV; with the select from the first delay stage
   +0.23 to +0.47 mV. 24 um with gate drivers 2.5 times wider: +0.94 mV at
   tt and +1.48 mV at ss_cold, with VTEST 0.14 mV low in the early window
   from the charge that the rise of RST left on its 5 pF.
6. Select from the first of the four delay stages instead of the third, so
   the changeover starts about 55 ps earlier: at 8 um -0.043, +0.012 and
   -0.045 mV at tt, ss_cold and ff_hot.
7. Less skew between the two gates (the test side's pass gate at 1 and 2 um
   instead of 0.5 um), 12 um: +0.25 and +0.51 mV without mismatch, and a
   wider spread.
8. Gates driven from timed sources (exploration only), changeover at
   15.12 ns with no skew: 8 um -0.066 to +0.114 mV, 32 um -0.04 to
   +0.60 mV, where the weight is steepest and each seed's window timing
   moves it.

## Fix

Both switches are standard-Vt PMOS of 12 um at 0.15 um with their wells on
VREP, and the select comes from the first delay stage: attempts 2 and 6 at
a width between those of attempts 3 and 4. test_path over seeds 1 to 24 at tt gives a mean of -0.022 mV and
a standard deviation of 0.041 mV (-0.113 to +0.093 mV), against -0.134 mV
and 0.137 mV (-0.350 to +0.227 mV) with the old switches. The integrator
bench's mode difference without mismatch is 0.034, 0.034 and 0.069 mV at
tt, ss_cold and ff_hot (0.115, 0.094 and 0.145 mV before). The test-path
gain is 0.93 at tt (0.76 before), and INP settles from VTEST and VREP with
76 and 48 ps at tt (209 and 144 ps before). The switches add junction
capacitance on INP, so the VDET path settles with 79 ps at tt and 84 ps at
ss_cold (76 and 80 ps before, testmux_timing with the flat inner names of
make inner-probes).

The wells sit on VREP, so VTEST and VDET must stay below VREP + 0.3 V.

## Trim results

`tclsh tester/trim.tcl` at tt on the extracted core, with the search that
resolves each trip to the centre of its band of alternating decisions:

| Seed | 4 um LVT switches: code | offset after trim | 12 um standard-Vt switches: code | offset after trim |
|---|---|---|---|---|
| 1 | 36 | 0.126 mV | 45 | 0.129 mV |
| 2 | 33 | 0.032 mV | 29 | 0.136 mV |
| 3 | 35 | 0.024 mV | 19 | 0.168 mV |
| 4 | 47 | 0.129 mV | 29 | 0.099 mV |
| 5 | 29 | 0.092 mV | 40 | 0.075 mV |
| 6 | 53 | 0.131 mV | 46 | 0.013 mV |
| 7 | 51 | 0.019 mV | 33 | 0.000 mV |
| 8 | 24 | 0.185 mV | 34 | 0.140 mV |
| 9 | 34 | 0.346 mV | 45 | 0.056 mV |
| 10 | 32 | 0.177 mV | 24 | 0.083 mV |
| 11 | 34 | 0.341 mV | 10 | 0.166 mV |
| 12 | 33 | 0.091 mV | 42 | 0.110 mV |
| 13 | 32 | 0.117 mV | 26 | 0.066 mV |
| 14 | 34 | 0.004 mV | 42 | 0.037 mV |
| 15 | 28 | 0.001 mV | 32 | 0.130 mV |
| 16 | 36 | 0.343 mV | 45 | 0.021 mV |

With the old switches three of the sixteen parts miss 0.2 mV (seeds 9, 11
and 16, at 0.34 to 0.35 mV), though seeds 1 to 8, which sign-off runs, all
meet it. With the new switches the worst is 0.168 mV, on seed 3. Each search
took 19 to 38 steps.

The residual at the code kept is up to half the local trim step plus the
mode difference, and the model's largest step reaches 0.44 mV on one of
six seeds in the sign-off run on c43f3ea (row trim_step), so a draw whose null falls near the middle of a wide step can
still miss 0.2 mV with a mode difference of a few hundredths of a millivolt
(signoff/pending, mode_spread).
