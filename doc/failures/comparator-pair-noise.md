# Comparator pair grown for noise

The comparator term of the noise estimate now comes from .noise: the
StrongARM's tail and input pair are held halfway through the first phase
(drains 0.225 V below VDD, tail on, inputs at 1.2 V), their differential drain
current noise is integrated over the first phase, and it is referred through
the pair's transconductance at that point and then through the integrator
gain. The first phase is timed from the internal clock edge, not from the
STROBE pin. The earlier hand formula took the phase from the pin, which
included the six-stage strobe delay, and so read low.

With the 4 um pair the estimate gave 280 uV for the comparator and 371 uV in
all at tt (schematic, `tclsh model/noise.tcl tt`), against the 300 uV stretch
limit. We grew the pair, which lengthens the first phase and raises gm/Id.

| Pair | Tail | Comparator term at tt | Total at tt | decision at ss_cold, -40 C |
|---|---|---|---|---|
| 4 um, 2 fingers | 6 um | 280 uV | 371 uV | 1.27 ns |
| 32 um, 8 fingers | 3 um | 93 uV | 260 uV | DOUT never toggles |
| 16 um, 4 fingers | 3 um | 130 uV | 275 uV | DOUT never toggles |
| 16 um, 4 fingers | 6 um | 136 uV | 278 uV | DOUT never toggles at -40 C, 0.95 ns at 85 C |
| 8 um, 2 fingers | 6 um | 195 uV | 311 uV | 1.29 ns |

Figures are from the schematic, `tclsh model/noise.tcl tt` and
`signoff sim signoff/whaslice.toml decision --corner ss_cold`.

Cause of the misses. The larger pair couples the strobe edge into both
integrators through its gate capacitance: at ss_cold and -40 C both fall by
about 100 mV at the strobe, and the late window's own switch kick leaves only
0.7 mV of the 1 mV pulse's difference at code 32. The decision then goes the
wrong way in frame 6. The kick at the window switches is a finding of its own
(the windows do not open from the same state), so the pair can grow further
once that is mended.

We keep the 8 um pair. The noise row stays a missed stretch row at 311 uV.
