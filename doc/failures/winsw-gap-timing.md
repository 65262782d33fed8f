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

## Screening of the dump driver

We screened the dump driver with a copy of the integrator deck that runs
the zero-input frame alone, on winsw netlists edited by hand, and referred
each difference to the input with the nominal gain of its corner (2.63 at
tt, 2.05 at ss_cold, 3.06 at ff_hot). The test-mode difference came from a
second copy that adds the test-mode frame. All figures are from the
schematic, and each attempt below missed one goal.

| Change | Corner | Zero-input difference | Moved by late window 20 ps early | Test-mode difference |
|---|---|---|---|---|
| none | ss_cold | -0.17 mV | -0.68 mV | +0.049 mV |
| dump pull-down 8 um | ss_cold | +0.22 mV | -0.09 mV | +0.021 mV |
| dump pull-down 8 um | ff_hot | +0.06 mV | +0.07 mV | -0.078 mV |
| dump PMOS 20 um LVT | ss_cold | -2.1 mV | -2.2 mV | not run |
| symmetric NAND, two 4 um stacks | ss_cold | +0.16 mV | -0.24 mV | not run |
| standard-Vt dump PMOS 10 um, L 0.15 um | ss_cold | +0.76 mV | -0.02 mV | +0.071 mV |
| the same, dump pull-down 8 um | ss_cold | +0.70 mV | 0.00 mV | +0.054 mV |
| the same, dump pull-down 8 um | ff_hot | +0.59 mV | +0.11 mV | -0.060 mV |

The stronger pull-down alone meets the edge goal at every corner (0.10 mV
at most for either window edge 20 ps early or late), but the 8 um gates load
p_e and p_l and open the late window 23 ps later at ss_cold. The late window
then takes less of the test mux's changeover transient, which is still
+4 mV on the transconductor input when the late window opens, and the
test-mode difference leaves its 0.05 mV row at ff_hot. With the late window
50 ps early it still moves the difference by 0.47 mV at ss_cold, so O is not
settled, only caught later on its tail.

A wider LVT dump PMOS settles O faster but injects twice the charge when it
turns off. The dump turns off 14 ps later at the late opening than at the
early one at ss_cold (window_edges, overlap_late_ps against
overlap_early_ps), because the late opening also charges the NAND's inner
node, so that charge does not cancel between the windows. The symmetric
NAND removes that skew but trips later after the early closing.

A standard-Vt PMOS at 0.15 um carries a third of the LVT device's channel
charge and settles O with a time constant of about 33 ps at ss_cold,
against 58 ps. It makes the difference nearly independent of the gap, also
with either edge 50 ps off (0.09 mV at most at ss_cold), but the dump then
turns off earlier in the rise of p_d, and the late window takes more of the
mux transient: the test-mode difference rises to 0.05 to 0.07 mV at
ss_cold, and with the 4 um pull-down the gain match is 3.6% at ss_cold. The
centre moves by about +0.55 mV at every corner, which the trim DAC's fixed
sink has to take back.

## Adopted fix

The dump PMOS is now the standard-Vt device at 8 um and 0.15 um with the
4 um pull-down kept, and the window opening pull-downs are 0.51 um (early)
and 0.47 um (late) instead of 0.65 and 0.60 um. The later openings give the
dump a longer internal gap (187 ps against 145 ps at ss_cold, window_edges)
and put the test-mode difference back inside its row. The trim DAC's fixed
sink is two units on the late side instead of three on the early side,
which moves the centre by about -0.67 mV.

Integrator through tester/rundeck.tcl, schematic, input-referred and signed:

| Corner | Nominal | WIN_E fall 20 ps early | WIN_L rise 20 ps early | Test-mode difference | Gain match |
|---|---|---|---|---|---|
| tt | -0.059 mV | -0.093 mV | -0.004 mV | +0.005 mV | 0.19% |
| ss_cold | +0.118 mV | +0.058 mV | +0.153 mV | +0.048 mV | 0.43% |
| ff_hot | -0.087 mV | -0.044 mV | +0.051 mV | -0.047 mV | 0.26% |

At ss_cold the WIN_E fall 20 ps late gives +0.186 mV and the WIN_L rise 20 ps
late +0.094 mV, so no single window edge moves the difference by more than
0.07 mV there. At ff_hot the late window 20 ps early still moves it by
0.14 mV. At tt the difference is +0.079 mV at 1.7 V and -0.107 mV at 1.9 V.
The decision bench in the analog configuration (extracted clock buffers)
now switches DOUT 0.93 ns after the late window closes at ss_cold, -40 and
85 C, and trim_range at tt is 8.47 mV.

What is left: the test-mode difference sits at 0.048 mV at ss_cold and
0.047 mV at ff_hot against 0.05 mV, as thin as before, and it follows the
late opening time because the mux changeover transient is still on the
transconductor input when the late window opens. With the WIN_E fall 20 ps
early it reaches 0.080 mV at ff_hot.
