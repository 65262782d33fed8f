# Test-mode changeover kick reaches the late window

In test mode the mux swaps VTEST for VREP between the windows. With 10 um LVT PMOS switches changing over one gate after the WIN_E pin, inp jumped by 75 mV inside the delayed early window and the late integrator collected 11.6 mV more than in normal mode. The kick itself lasts about 100 ps, but the transconductor's slow tail carries its charge well into the late window.

We moved the changeover behind the same four-stage delay that the windows use, so that VREP connects about 30 ps after the early window switch is off (tt), and VTEST disconnects one stage later. Smaller switches (2 um) cut the kick but left inp settling with a time constant near 300 ps, which passed part of the test level into the late window and dropped the test-path gain to 0.6. With 8 um switches the test-path gain is 0.84 and the kick still left a test-mode against normal-mode difference of 1.76 mV input-referred at tt (integrator bench, schematic), against a target of 0.05 mV.

Probing the slice showed that the transconductor's tail was not the main carrier. VTEST went off 112 ps after VREP came on, only 28 ps before the late window switch closed, so the second half of the kick (+14 mV on inp) was still decaying into the late window. A second part came from VTEST itself. At the rise of RST the replica switch went off before the test switch came on, so the test switch drew its channel charge from VTEST alone, and VTEST sat 0.3 to 0.4 mV low through the early window.

We now make before break at both edges, with the two PMOS gates moving within about 50 ps of each other. See "Changeover order of the test mux" for the logic and what it gives.
