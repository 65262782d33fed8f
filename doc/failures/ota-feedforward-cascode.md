# Feed-forward capacitor into the cascode source

A feed-forward capacitor from INP to O loads O and carries O's switch spikes back onto INP (see "Feed-forward capacitor from INP to O"). We moved the capacitor to a node that a cascode shields from O. A rise of INP must raise the current into O, which a current pushed into the source of the NMOS cascode M3 (node d1) does, since M3 then draws less from O. A current pushed into the source of the PMOS output cascode M8 (node p6) does the same through M8. Both were tried with a kit MIM capacitor (sky130_fd_pr__cap_mim_m3_1, square, MF=1, m=1), bottom plate on INP.

The runs were made with tester/rundeck.tcl on a copy of the cell netlists with the capacitor added (schematic, no mismatch unless a seed is given). The cell on the branch is unchanged.

## Figures

Into p6, ota_dc at tt gave a step_charge_pct of 77.3, 77.1 and 77.6 with 50, 100 and 200 fF (77.8 without). The 10% settling time of the step current grew from 453 to 527, 581 and 643 ps, and the recovery after a 100 mV kick of O from 313 to 555, 897 and 1527 ps. The capacitor slows p6, which carries the mirror's own current, so nothing is gained. We did not take p6 further.

Into d1:

| C_ff | Corner | step_charge_pct | o_cap_ff | gain_vdet | gap_weight | mode_difference_signed_mv | gain_match_pct | zero_offset_mv |
|---|---|---|---|---|---|---|---|---|
| none | tt | 77.8 | 19.5 | 2.64 | 0.57 | -0.006 | 2.25 | 0.10 |
| none | ss_cold | 77.5 | 19.5 | 2.17 | 0.17 | +0.037 | 0.82 | 0.57 |
| none | ff_hot | 75.5 | 20.4 | 2.76 | 0.82 | -0.038 | 5.15 | 0.91 |
| 100 fF | tt | 82.7 | 21.2 | 2.59 | 0.30 | +0.069 | 2.03 | 0.05 |
| 100 fF | ss_cold | 84.4 | 21.2 | 2.07 | -0.09 | +0.036 | 2.64 | 0.55 |
| 100 fF | ff_hot | 79.1 | 22.1 | 2.73 | 0.63 | +0.093 | 6.57 | 0.98 |
| 200 fF | tt | 87.7 | 22.8 | 2.60 | 0.14 | +0.091 | 2.70 | 0.02 |
| 200 fF | ss_cold | 91.0 | 22.8 | 2.07 | -0.27 | +0.036 | 3.49 | 0.53 |
| 200 fF | ff_hot | 82.9 | 23.9 | 2.73 | 0.50 | +0.135 | 6.35 | 1.01 |

step_charge_pct and o_cap_ff come from ota_dc, gain_vdet, gap_weight and the mode difference from test_path, and the last two columns from integrator. The gain of the transconductor (216 at tt) and the mirror margin do not change.

Test-path gain and input settling:

| C_ff | test_gain tt, ss_cold, ff_hot | tau_vdet_ps tt, ss_cold, ff_hot | tau_vrep_ps tt | tau_vtest_ps tt |
|---|---|---|---|---|
| none | 0.712, 0.613, 0.802 | 70, 74, 67 | 125 | 180 |
| 100 fF | 0.665, 0.587, 0.774 | 92, 100, 85 | 315 | 273 |

Mode difference on the six mismatch seeds at tt (test_path, mV):

| C_ff | Seed 1 | Seed 2 | Seed 3 | Seed 4 | Seed 5 | Seed 6 |
|---|---|---|---|---|---|---|
| none | -0.112 | -0.084 | +0.070 | +0.317 | +0.077 | -0.029 |
| 100 fF | -0.050 | +0.036 | +0.133 | +0.336 | +0.099 | +0.070 |
| 200 fF | -0.016 | +0.063 | +0.145 | +0.334 | +0.108 | +0.077 |

With 100 fF the integrator at tt gave a gain match of 0.08% at 1.7 V and 5.3% at 1.9 V, and a zero-input difference of 0.20 and 0.55 mV (1.9%, 5.2%, 0.26 and 0.49 mV without). The recovery after a kick of O grew to 433 and 429 ps with 100 fF and to about 800 ps with 200 fF.

## Cause

The capacitor adds its value to d1, whose pole (0.6 mS against 60 fF) sets the direct half of the current, so part of what the capacitor delivers arrives late and the direct half slows. 200 fF into d1 buys what 100 fF into O bought. The gap weight at tt falls to 0.14, but the spread between ss_cold and ff_hot grows to 0.72 and 0.77 (0.65 without), so no value brings it near zero at every corner.

The six seeds keep their spread (0.39 and 0.35 mV against 0.43 mV), and seed 4 stays at +0.33 mV. The residue that the mismatch of the test and replica switches leaves on INP decays through the replica switch, and the capacitor raises that node's time constant from 125 to 315 ps. More of the residue is therefore still on INP when the late window opens, which undoes what the faster transconductor gains. The fixed part of the mode difference also moves from -0.006 to +0.07 to +0.09 mV at tt.

In a scratch copy whose transconductor was an ideal 1 mS source (212 kohm, 15 fF, 60 fF on each input, exploration only), test_path gave a gap weight of -0.74, -1.11 and -0.35 at tt, ss_cold and ff_hot. A fast transconductor alone thus does not bring the weight to zero. A charge placed at 15.05 ns then counts against the late window, most at ss_cold, which suggests that the window switches still conduct after the pin gap opens. We did not trace this further.

## Next step

This was the third attempt at a feed-forward capacitor, and we stop here with the ota cell unchanged. The mode difference over seeds is set by the switches' residue on INP and by where the gap really falls at the switches, not by the mirror's lag. The next step belongs to the test mux and the window timing: the two-step changeover at the rise of RST with a replica switch wide enough to clear its residue inside the gap (see "Weight of the dump gap on the test-mode changeover"), with the gap weight measured against pulse time at each corner first.
