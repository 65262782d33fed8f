# PTAT sink too weak a lever for a flat LSB

The trim LSB is the DAC unit current Iu times a factor k that holds the
integration times, gm and the level gain at VDET. On the schematic with the
cascoded steering, k is 8.24 uV/nA at tt, 9.06 uV/nA at ss_cold and
7.58 uV/nA at ff_hot (trim_range against the bias operating point). The
Vgs/R current is nearly flat over the corners (5.7, 5.5 and 6.0 uA in M10),
so a unit built from it alone gives an LSB that rises by about 9% from ff_hot
to ss_cold, and a PTAT sink from VDAC only makes that worse.

## First attempt

We put M10 and M13 at L 4 um for matching, returned the sinks to the
replica's L 20 um and cut the PTAT sink M12 to W 0.42 um, the kit's
minimum, which is close to taking it out. The LSB was 0.270, 0.288 and
0.256 mV at tt, ss_cold and ff_hot, and the half-span 8.38, 8.97 and 7.95 mV
(trim_range, schematic, the include's reltol of 3e-5). The spread was 1.13,
and ff_hot missed the 8 mV row.

## Fix

M12 now feeds a PTAT current into the Vgs/R mirror diode at z instead of
sinking it from VDAC (W 3.8 um, L 4 um, 1.0 uA at tt). M13 mirrors the sum
into the replica, whose unit count (193) sets Iu at 33.8 nA at tt. The LSB
is 0.274, 0.283 and 0.284 mV at tt, ss_cold and ff_hot and 0.283 mV at the
ff_hot_rc_high crossing, with half-spans of 8.52, 8.79, 8.79 and 8.77 mV
(trim_range at reltol 1e-6, schematic). The spread over the three corners
is 1.033.

The spread cannot go much lower with a mix of two currents. Any PTAT share
that sets the ss_cold and ff_hot LSB equal leaves tt about 3% below them,
because k bends over temperature and the mix does not. The half-span at tt
is then 31 LSB. A 10% margin at tt would need an LSB of 0.284 mV there,
above the 0.275 mV that the offset-after-trim budget allows, so the margin
at tt stays at 6.5%.
