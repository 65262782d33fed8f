# DAC reference mix against the input-referred LSB

With the trim range referred to a level on VDET, the landed reference (a PTAT
share from VBP plus a Vgs/R share from z, into a replica 1.5 um wide) gave an
LSB of 0.258 mV at tt, 0.204 mV at ss_cold and 0.393 mV at ff_hot, and a
half-span of 6.34 mV at ss_cold (trim_range, schematic). We split the LSB into
its factors at each corner with a probe deck on the whole slice in normal mode
(schematic, integrating capacitance from a known charge after the late window).

| Factor | tt | ss_cold | ff_hot |
|---|---|---|---|
| DAC unit current Iu (nA) | 29.6 | 23.6 | 37.3 |
| Pair gm at the window (mS) | 1.081 | 0.922 | 1.255 |
| VDET path DC gain to inp | 1.000 | 1.000 | 1.000 |
| Level gain, difference per volt on VDET | 2.638 | 2.203 | 2.769 |
| Effective level window gm-referred (ns) | 0.584 | 0.665 | 0.484 |
| Effective DAC integration time (ns) | 2.76 | 2.64 | 3.20 |

Three causes stand out. The PTAT share falls to 0.72 of its tt value at
ss_cold while gm falls to 0.85. The 1.5 um replica against the 0.9 um unit
moves the mirror ratio by -4% at ss_cold and +3% at ff_hot through the
narrow-width shift of Vt. And the code step carries a part that does not scale
with Iu: the sink nodes that change sides with the code share the reset
release kick of the integrators (about 0.1 mV per code at tt, 0.37 mV at
ff_hot, under 0.01 mV at ss_cold).

## First attempt

We took the replica to the unit's width (W 0.9 um, 160 units, the same gate
area), dropped the PTAT source and sank a PTAT current from VDAC instead
(M12 on VBN, W 4.5 um), with the Vgs/R source M13 at W 4.65 um. The half-span
was 7.44 mV at tt (LSB 0.240 mV), 8.06 mV at ss_cold and 9.08 mV at ff_hot
(trim_range, schematic), so tt missed the 8 mV row. M13 gave 6.7 uA rather than
the 8 uA its width ratio promised, and the sink took 2.5 uA of it, which left
4.2 uA in the replica against the 5.3 uA planned.

## Fix

The sink is now W 2.55 um (1.4 uA at tt) with M13 unchanged, which leaves
5.3 uA in the replica. The half-span is 8.92 mV at tt, 9.45 mV at ss_cold and
11.29 mV at ff_hot, with an LSB of 0.288, 0.304 and 0.364 mV (trim_range,
schematic). The spread that remains at ff_hot comes from the kick shared
through the sink nodes, which the reference cannot follow.
