# Mirrored window switch halves still loaded INTE and INTL unequally

The first cut of layout/winsw.tcl drew the late half as the mirror image of the early half and gave each early net the metal3 track height of its late twin. The pin tracks were stacked VRST, n_r, RST, p_r, O, n_d, INTE, p_d, INTL from the bottom, and only INTE was stretched to the length of INTL. Magic's extraction of the cell alone (capacitance only, `ext2spice cthresh 0`) gave 3.98 fF from O to INTE against 2.35 fF from O to INTL, and 0.54 fF from p_d to INTE against 3.06 fF from p_d to INTL. Each early delay-chain net also carried about 0.4 fF more than its late twin.

The cause was the neighbours. A metal3 track running the cell's width couples about 3 fF to the track next to it and still more than 2 fF to the one beyond, so INTE and INTL took different switching nets as neighbours. The pin tracks that end in the early half crossed only the early stubs.

We placed INTE and INTL alike about O, with n_r and p_r between them and O and with RST and VRST beyond an empty track, moved p_d, n_d and pd_s below them (the lowest two tracks over the VSS rail), and ran INTE, INTL, RST and VRST over the full width. The same extraction now gives 3.16 fF from O to INTE against 3.08 fF to INTL, 0.41 fF against 0.37 fF from p_d, and 18.39 fF against 17.99 fF in all on the two integrator nets. Each early chain net still carries about 0.08 fF more than its late twin, because O ends at the late gate to stay short. The next step is the extracted core's window_edges and integrator benches.
