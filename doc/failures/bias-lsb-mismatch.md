# Trim LSB over mismatch seeds

With the L 4 um mirror in the DAC reference, the unit current Iu spreads by
2.1% (sigma over 20 seeds at tt, bias operating point, schematic), down
from 6.9% with the L 1 um mirror and the PTAT sink. The input-referred LSB
spreads much more than Iu. Over ten seeds at tt it is 0.257 to 0.291 mV,
mean 0.274 mV, sigma 4.6%, and seed 7 gives a half-span of 7.97 mV
(trim_range at reltol 1e-6, schematic). The first circuit's reference gave
0.269 to 0.320 mV, sigma 5.9% (same seeds, include's reltol).

## Cause

The LSB is Iu over gm, and gm follows the tail current, which the loop of
the beta multiplier sets. Its PMOS mirror M1 and M2 (LVT, W 4 um, L 1 um)
moves the loop current by 8.2% (sigma over 12 seeds, start-up bench at tt,
schematic), and the tail with it. Iu is mostly Vgs/R, so it does not follow.
With the mismatch of M1, M2 and M5 switched off in a netlist copy, the loop
current spreads by 1.1%, the tail by 3.4% (the tail mirror inside the OTA)
and the LSB by 3.5%.

## Next step

- M1, M2 and M5 at L 4 um and W 16 um. At the nominal corners this lowers
  the loop current by 7% at tt, 4% at ss_cold and 9% at ff_hot, so R1 must
  be re-centred and the transconductor's rows rerun.
- The tail mirror of the OTA at a larger area.
- Even at a 3.5% sigma, a part 3 sigma low has an LSB of 0.245 mV at tt,
  below the 0.258 mV that the 8 mV row needs, while the residual row caps the
  nominal LSB at about 0.275 mV. Both rows hold at 3 sigma only with an LSB
  sigma near 2%.
