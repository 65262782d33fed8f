# Test-mode changeover kick reaches the late window

In test mode the mux swaps VTEST for VREP between the windows. With 10 um LVT PMOS switches changing over one gate after the WIN_E pin, inp jumped by 75 mV inside the delayed early window and the late integrator collected 11.6 mV more than in normal mode. The kick itself lasts about 100 ps, but the transconductor's slow tail carries its charge well into the late window.

We moved the changeover behind the same four-stage delay that the windows use, so that VREP connects about 30 ps after the early window switch is off (tt), and VTEST disconnects one stage later. Smaller switches (2 um) cut the kick but left inp settling with a time constant near 300 ps, which passed part of the test level into the late window and dropped the test-path gain to 0.6. With 8 um switches the test-path gain is 0.84 and the kick still leaves a test-mode against normal-mode difference of 1.76 mV input-referred at tt (integrator bench, schematic), against a target of 0.05 mV. This stays open. The remedy that we see is a transconductor without the slow mirror tail, since any changeover between the windows feeds it.
