# Feed-forward capacitor from INP to O

The mirrored half of the transconductor lags the direct half, so 78% of a step's charge reaches O in the first ns and an input move in the dump gap still counts 0.57 of a late-window level at tt. We tried to complete the mirrored half at high frequency with a kit MIM capacitor (sky130_fd_pr__cap_mim_m3_1, square, MF=1, m=1) from INP to O inside the ota cell, bottom plate on INP. Its value was swept from 50 to 200 fF around gm/2 times the mirror's 200 ps.

The runs were made with tester/rundeck.tcl on a copy of the cell netlists with the capacitor added (schematic, no mismatch unless a seed is given). The cell on the branch is unchanged.

## Figures

| C_ff | Corner | step_charge_pct | o_cap_ff | gain_vdet | gap_weight | mode_difference_signed_mv | gain_match_pct | zero_offset_mv |
|---|---|---|---|---|---|---|---|---|
| none | tt | 77.8 | 19.5 | 2.64 | 0.57 | -0.006 | 2.25 | 0.10 |
| none | ss_cold | 77.5 | 19.5 | 2.17 | 0.17 | +0.037 | 0.82 | 0.57 |
| none | ff_hot | 75.5 | 20.4 | 2.76 | 0.82 | -0.038 | 5.15 | 0.91 |
| 50 fF | tt | 82.9 | 64.5 | 2.25 | 0.43 | -0.012 | 2.10 | 0.17 |
| 50 fF | ss_cold | 84.5 | 72.5 | 1.72 | 0.22 | -0.168 | 6.20 | 0.61 |
| 50 fF | ff_hot | 79.2 | 58.2 | 2.48 | 0.66 | -0.078 | 4.86 | 0.63 |
| 100 fF | tt | 88.0 | 109 | 1.91 | 0.26 | -0.508 | 8.72 | 0.14 |
| 100 fF | ss_cold | 91.5 | 124 | 1.40 | 0.07 | -0.731 | 15.1 | 0.33 |
| 100 fF | ff_hot | 83.1 | 97 | 2.16 | 0.53 | -0.217 | 6.93 | 1.01 |
| 150 fF | tt | 93.2 | 154 | 1.65 | 0.09 | -1.25 | 15.3 | 0.46 |
| 150 fF | ss_cold | 98.5 | 176 | 1.15 | -0.13 | -1.36 | 23.7 | 0.05 |
| 150 fF | ff_hot | 87.0 | 136 | 1.89 | 0.42 | -0.69 | 12.9 | 1.51 |
| 200 fF | tt | 98.4 | 199 | 1.46 | -0.09 | -1.81 | 22.1 | 0.73 |
| 200 fF | ss_cold | 105.6 | 227 | 1.00 | -0.35 | -1.86 | 31.7 | 0.22 |
| 200 fF | ff_hot | 91.0 | 175 | 1.68 | 0.33 | -1.19 | 20.2 | 2.02 |

step_charge_pct and o_cap_ff come from ota_dc, gain_vdet, gap_weight and the mode difference from test_path, and the last two columns from integrator. With 100 fF, ota_dc also gave a recovery after a 100 mV kick of O of 1111 ps up and 1109 ps down at tt (313 and 273 ps without), and testmux_timing gave tau_vdet_ps of 100, 115 and 88 at tt, ss_cold and ff_hot (70, 74 and 67 without) and tau_vrep_ps of 314 at tt (125 without). On the six mismatch seeds at tt, test_path gave a mode difference of -0.731, -0.638, -0.357, -0.615, -0.318 and -0.627 mV, against -0.112, -0.084, +0.070, +0.317, +0.077 and -0.029 mV without the capacitor. The integrator at tt gave a gain match of 7.5% at 1.7 V and 11.1% at 1.9 V (1.9% and 5.2% without).

## Cause

O is not a quiet node. Inside each window it follows its integrator through a switch, and at each switch edge it spikes by 100 to 180 mV. The capacitor therefore adds its whole value to the capacitance on O (o_cap_ff 109 fF against the plan's 20 fF), which takes a share C_ff/(C + C_o) of every window's charge and lowers the slice gain by 28% at 100 fF. It also carries each spike of O back onto INP. With 100 fF, INP moved by +30 and -17 mV around the late-window edges in normal mode and by up to +42 mV in test mode (tt, frame 1), against 0.07 and -0.12 mV without the capacitor. The kick-back leaves an area on INP that depends on the source impedance behind INP (VDET path, test switch or replica switch), so it appears as a mode difference of -0.5 mV at tt and spoils the window gain match.

The charge correction also does not track the corners. The lag to be filled is gm times 22 to 25% of a ns, which is 226 fF at tt, 192 fF at ss_cold and 285 fF at ff_hot. The kit's corner table pairs the high MIM capacitance (+11.5%) with ss_cold, where gm is lowest, and the low one (-11%) with ff_hot, where gm is highest. A 200 fF capacitor thus completes tt (98.4%), overshoots ss_cold (105.6%) and leaves ff_hot at 91.0%. The step_charge gain of 100 fF is 10.2 points at tt, 14.0 at ss_cold and 7.6 at ff_hot.

The gap weight falls with C_ff mainly because the capacitor takes back, when the late window opens, a charge set by the residue still on INP at that moment. It does not remove the mirror's tail, and the spread between ss_cold and ff_hot (0.44 to 0.68 at every value, 0.65 without) stays.

## Next step

A capacitor that must drive O cannot be used in this slice. We tried the same capacitor into the NMOS cascode source d1, where the cascode shields it from O (see "Feed-forward capacitor into the cascode source").
