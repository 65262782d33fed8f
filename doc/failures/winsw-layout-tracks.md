# Mirrored window switch halves still loaded INTE and INTL unequally

The first cut of layout/winsw.tcl drew the late half as the mirror image of the early half and gave each early net the metal3 track height of its late twin. The pin tracks were stacked VRST, n_r, RST, p_r, O, n_d, INTE, p_d, INTL from the bottom, and only INTE was stretched to the length of INTL. Magic's extraction of the cell alone (capacitance only, `ext2spice cthresh 0`) gave 3.98 fF from O to INTE against 2.35 fF from O to INTL, and 0.54 fF from p_d to INTE against 3.06 fF from p_d to INTL. Each early delay-chain net also carried about 0.4 fF more than its late twin.

The cause was the neighbours. A metal3 track running the cell's width couples about 3 fF to the track next to it and still more than 2 fF to the one beyond, so INTE and INTL took different switching nets as neighbours. The pin tracks that end in the early half crossed only the early stubs.

We placed INTE and INTL alike about O, with n_r and p_r between them and O and with RST and VRST beyond an empty track, moved p_d, n_d and pd_s below them (the lowest two tracks over the VSS rail), and ran INTE, INTL, RST and VRST over the full width. The same extraction now gives 3.16 fF from O to INTE against 3.08 fF to INTL, 0.41 fF against 0.37 fF from p_d, and 18.39 fF against 17.99 fF in all on the two integrator nets. Each early chain net still carries about 0.08 fF more than its late twin, because O ends at the late gate to stay short. The next step is the extracted core's window_edges and integrator benches.

## Reset lines beside the integrator tracks

The order above balanced O but left a switching track beside each integrator: n_r next to INTE, p_r next to INTL, RST two tracks below INTE. When RST releases the integrators, p_r rises and n_r falls after the reset switches have opened, so the two floating nodes took unequal charge. On the extracted core (`signoff extract`, capacitance only) INTE saw 2.70 fF from n_r against 0.50 fF on INTL, 0.89 fF from p_r against 3.04 fF and 2.93 fF from RST against 0.19 fF. The integrator bench at tt on the extracted core gave zero_offset_mv 13 and gain_match_pct 4.5, against 0.03 mV on the schematic.

The lesson is that matching the integrators' coupling to O alone is not enough. Neither integrator track may have a switching neighbour, and no switching stub may end between the two integrator tracks, because such a stub crosses one of them only.

We now run INTE and INTL over the full width in a band of VRST tracks: VRST, VRST, INTE, VRST, INTL, VRST, VRST from the bottom. A VRST stub crosses the band at every reset and dump switch and joins all five VRST tracks. The gate and drain stubs that end near the band end under or beside the outer shields, and every other stub crosses both integrator tracks or neither. Each integrator stub spans both integrator tracks, so that the early and late stubs are mirror images.

Two intermediate orders failed on the extracted core. O on the track above the band ran beside n_e only, because O covers the early half alone. n_e then carried 0.36 fF more than n_l, and the integrator bench at tt gave zero_offset_mv 7.68 and gain_match_pct 5.31. With p_d above the band, the early NAND's p_d stubs ran the full height beside the p_e gate stubs, giving 1.77 fF from p_d to p_e against 0.87 fF to p_l (winsw alone). O now runs over the VSS rail between n_d and p_d, which cover both halves alike, and p_d shares the row below the reset lines with WIN_E.

| Coupling to INTE / INTL (fF) | winsw alone | extracted core |
|---|---|---|
| RST | 0.14 / 0.12 | 0.20 / 0.18 |
| n_r | 0.23 / 0.23 | 0.23 / 0.24 |
| p_r | 0.57 / 0.59 | 0.57 / 0.60 |
| p_d | 0.25 / 0.24 | 0.25 / 0.26 |
| O | 2.41 / 2.40 | 2.47 / 2.55 |
| p_e / p_l to INTE | 1.50 / 0.22 | 1.50 / 0.22 |
| p_l / p_e to INTL | 1.48 / 0.21 | 1.48 / 0.23 |
| VRST | 13.40 / 13.44 | 13.58 / 13.53 |
| Total wiring | 21.60 / 21.54 | 49.50 / 54.67 |

Each early chain net is now within 0.07 fF of its late twin in winsw alone. The integrator bench at tt on the extracted core gives zero_offset_mv 0.002 and gain_match_pct 4.33. The supply cases give 1.54 mV at 1.7 V and 0.54 mV at 1.9 V.

The gain match and the supply cases still fail. In the extracted core INTL carries 5.2 fF more wiring than INTE, all of it from outside winsw. The channel's WIN_E column lies beside INTL (3.35 fF against 0.13 fF), and the comparator and capacitors add more to INTL, for example 1.57 fF more to VSS. Inside winsw, WIN_L carries 9.3 fF more than WIN_E because its pin track crosses the full width to the late chain. The next steps are the channel order and an equal load on WIN_E and WIN_L.
