# Offset follows the length of the dump gap

With the trim DAC's steering cascoded, the zero-input difference at code 32
is 0.06 mV at ss_cold (integrator, schematic). The same bench run through the
kit's extracted standard cells as clock drivers, as the analog configuration
does, gave 0.78 mV and a gain match of 3.2%, and the decision bench at
ss_cold and -40 C then left DOUT unswitched at code 32. The extracted buffers
move the edges by 20 to 50 ps, unequally.

Each pin edge was then moved by 20 ps alone at ss_cold (integrator through
tester/rundeck.tcl, schematic drivers):

| Edge moved 20 ps earlier | Zero-input difference | Gain match |
|---|---|---|
| none | 0.063 mV | 1.35% |
| WIN_E rise | 0.043 mV | 1.05% |
| WIN_E fall (gap 120 ps) | 0.155 mV | 3.07% |
| WIN_L rise (gap 80 ps) | 0.757 mV | 5.01% |
| WIN_L fall | 0.076 mV | 1.17% |
| STROBE rise | 0.063 mV | 1.30% |
| RST fall | 0.057 mV | 1.30% |

The late window opens onto whatever the dump has left on O, and at ss_cold
the dump conducts for only part of the 100 ps gap behind the four-gate delay
and the strong-up, weak-down window drivers. A gap 20 ps short leaves O
unsettled and moves the input-referred offset by 0.7 mV, more than half of
what a 1 mV pulse is worth. The three-unit fixed sink of the DAC centres the
difference at the nominal gap only, so finding V2 is centred, not removed.

## First attempt

The dump gate is pulled down through two series NMOS of 4 um, so the dump
turns on late in the gap. We tried them at 8 um, and then the dump PMOS at
16 um as well (integrator through tester/rundeck.tcl, schematic drivers,
zero-input difference as a magnitude):

| Change | tt | ss_cold | ss_cold, gap 80 ps | ff_hot |
|---|---|---|---|---|
| none | 0.004 mV | 0.063 mV | 0.757 mV | 0.076 mV |
| dump pull-down 8 um | 0.118 mV | 0.332 mV | 0.243 mV | not run |
| and dump PMOS 16 um | 0.260 mV | 0.029 mV | 0.199 mV | 0.482 mV |

A faster dump cuts the dependence on the gap from 0.69 mV to 0.09 to 0.17 mV
at ss_cold, but the early and late windows then open from states that differ
in another way, which the fixed sink no longer centres, and the difference
spreads by about 0.45 mV over the corners. The schematic keeps the present
dump until the centring is worked out with it.

Next step: a dump that settles O within the shortest gap that the pin timing
allows (a stronger dump switch or one driven straight from the pins), or an
early window that opens after the same dump history. The row
zero_input_offset_short_gap prints the figure at every corner with the late
window 20 ps early, and decision_time/schematic in the analog configuration
fails at ss_cold and -40 C for this reason (signoff/pending).
