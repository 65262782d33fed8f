# Transconductor output sign opposite to the slice

The first slice run decoded every frame as 1, and a 1 mV level in the early window moved the early integrator down. The pair device on INP drove the mirror's diode side, so the output sank current when INP was above INM, while the window switches, the comparator orientation and the trim DAC all assume that current flows into O. The block bench had printed a positive gm because it measured the magnitude.

We swapped the pair gates (M1 on INM, M2 on INP). ota_dc now prints gm and the zero-input current as current into O, with their signs.
