# testmux: select latch cleared before the changeover finished

The first select logic set a window latch with WIN_E and cleared it with WIN_L, and opened the VTEST gate through the latch in the gap. At ss_cold the latch cleared about 60 ps after the VTEST PMOS gate had started to rise, which cut off its pull-up at 0.7 V and pulled it back down. No changeover happened at all.

We now clear the window latch with the VREP PMOS gate itself, so it cannot clear before the changeover is complete. The cross-coupled VTEST and VREP gate drivers keep the break before make, which testmux_timing prints as bbm_gap_ps (about 27 ps at typical, schematic).

The select logic was later rebuilt around the four-stage window delay, with the latch cleared by the delayed WIN_E (see "Test-mode changeover kick reaches the late window").
