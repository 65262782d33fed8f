# Faster mirror did not move the window gain match

The mirror gate node mi carries both mirror gates (about 22 fF each), the drain of the wide input cascode M7 and the drain of M4, against an effective 0.26 mS, so it sits near 200 ps. The cascode sources p5 and p6 add about 120 ps each through the 52 fF gate of each W 28 um, L 0.6 um cascode. For a 1 mV step on INP (tt, schematic) the direct cascode M3 reaches half of its final current change after about 120 ps and the mirror's output cascode M8 after about 280 ps, and the output overshoots by 5% at 700 ps.

We swept the mirror from W 12 um down to W 4 um at L 0.35 um and the PMOS cascodes from W 28 um, L 0.6 um to W 8 to 40 um at L 0.35 to 0.45 um, with the pair, tail and cascode biases unchanged (ota_dc and a step bench, schematic, tt, ss_cold, ff_hot). The best first-ns share rose from 0.74 to 0.77 (step_charge_pct 78 to 81), the gain at O = 1.2 V fell from 216 to between 90 and 190, and the capacitance on O rose by up to 11 fF with the wider cascodes. With the mirror at 8 um or more the input cascode M7 stayed in triode at ff_hot in every variant we checked (margin_in_p_v -0.06 to -0.18 V), and the zero-input current there stayed between 2.2 and 4.9 uA. A mirror of 4 to 6 um brought it to between -1.2 and 1.3 uA, but put the mirror in triode at tt and moved the tt zero-input current to between -0.6 and -1.6 uA. Two of the variants in the slice (integrator figures through a scratch copy, schematic) gave a gain match of 3.7% and 4.6% at tt against 4.4%, and 7.0% at ff_hot against 6.8%.

The mirror is not what sets the gain match. For a linear transconductor the early and late levels of the integrator bench add up to one level held over both windows, so any lag of the transconductor cancels and only the difference of the window lengths remains. An ideal transconductor (1 mS, 212 kohm, 15 fF) in the slice still gave 2.1% at tt. The room at ff_hot is limited by the low threshold of the LVT mirror, because the gate drive of M5 must hold the saturation voltages of both M5 and M7 and the bias fixes VPC about 0.84 V below VDD there.

Next step: a cascode bias for VPC that follows mi at ff_hot (bias), and the trim DAC output nodes (see "Half-size dummies on the integrators"), which carry most of the remaining gain mismatch. The transconductor is unchanged.
