# testmux: select gate on the WIN_E pin unbalanced the windows

To make the changeover earlier we tried driving the VTEST gate pull-up straight from the WIN_E pin, with a matching dummy pair on WIN_L. The changeover moved about 100 ps earlier, but the load that the series PMOS presents depends on the state of the latch node beside it, which the dummy does not copy. At the pins the WIN_E pulse came out 22 ps (typical) to 28 ps (ss_cold) wider than the WIN_L pulse, and at the switches the early window was 37 ps longer than the late one, which is an offset.

We went back to a single small inverter on each pin of testmux and start the select gate from the buffered phase. The changeover then lands 150 to 190 ps before the late window opens, which is enough, and the pins stay matched.

The tester fixture now deskews each channel, so a difference in pin load no longer moves the pin edges off the frame times.
