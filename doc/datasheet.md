# whaslice datasheet

whaslice decides one pulse-position-modulated bit per 10 ns frame for a
non-coherent 60 GHz impulse-radio receiver. An NMOS transconductor with a
cascoded PMOS mirror load compares the detector output with the replica
detector level. Its output current is steered onto an early and a late
200 fF MIM capacitor for 1 ns each, with a 100 ps dump gap between the
windows in which the transconductor output returns to VRST. A StrongARM
comparator with an SR latch picks the larger charge at the strobe. A 6-bit
current DAC at the integrator nodes trims the offset, and a test mux lets a
tester put a DC level on the early window.

The link figures come from *Study and feasibility of an ultra-wideband system
in the millimetre-wave band in advanced silicon technology* (Devulder,
translated title), chapter 1, sections 4.1 to 4.3, and from *Architectures and
circuits dedicated to low-data-rate ultra-wideband transmitters* (Marchaland,
translated title), chapter I, section I.5.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V | supply |
| VDET | in | VREP plus pulses | detector output, 1 mV/uW |
| VREP | in | 1.2 V | replica detector level |
| VTEST | in | VREP plus the test level | tester pin, 5 pF on chip |
| VRST | in | 1.2 V | reset level of the integrators and of O |
| WIN_E, WIN_L | in | CMOS | early window 0 to 1.0 ns, late window 1.1 to 2.1 ns |
| STROBE | in | CMOS | comparator evaluates from 2.2 ns |
| RST | in | CMOS | integrators reset from 5.5 to 9.5 ns |
| TEST_EN | in | CMOS | 1 selects the test mux |
| TRIM0 to TRIM5 | in | CMOS | trim code, 32 is mid-scale |
| DOUT | out | CMOS | 1 when the late window held more charge |

## Operation

A frame starts with WIN_E. The window switches open four gate delays after
their pins, so that the windows line up with the lag of the detector path and
the transconductor, and the comparator's strobe is delayed by the same amount
plus two stages, so that it evaluates only after the late window switch is
off. The dump switch conducts whenever neither window switch does. The DAC
sinks (2k - 61) Iu more from the late integrator than from the early one at
code k, from the release of RST to the strobe, and steers its current to VRST
while RST is high. DOUT holds its value until the next strobe, and the counter
takes it at the next rise of WIN_E.

In test mode the mux connects VTEST to the transconductor from the rise of RST
to the dump gap and VREP from there to the next rise of RST. The changeover in
the gap runs behind the same delay chain as the window switches, so VREP
connects after the early window switch has closed. At both changeovers the
new source is connected before the old one is let go, so each switch shares
its channel charge with a held input.

## Characteristics

RESULTS_TABLE

## Trim

The tester's search (`make trim`) sets the code by successive approximation at
zero test level with 8-strobe counts, measures the trip point at the SAR code
and at its neighbour by bisection to 20 uV, and keeps the code with the
smaller trip point. The step between those two trip points is the part's LSB,
which the search then uses to bracket the untrimmed trip point at code 32.
Last, it bisects the normal-mode trip point at the code found, with the level
carried by VDET in the early window. Where the difference between the two
modes makes the other code's larger magnitude smaller, it measures that code's
normal-mode trip point too and keeps the better code, in 31 steps instead of
26. The offset after trim is the larger of the test-mode and normal-mode
magnitudes.

![Frames 5 to 8 at tt](frames_tt.png)

The figure shows four frames of the PRBS7 pattern at 1 mV pulses, at tt and
code 32, on the schematic (the frames deck, drawn by plot_frames.py in this
folder). The integrator difference swings by tens of millivolts while the
switches move, and settles to about 2 mV of the right sign before the strobe.

## Changes from the plan

- The window switches, the dump and the mux changeover run four gate delays
  behind their pins. With the switches one gate behind the pins, the tail of
  an early pulse spilled into the late window.
- Each window gate inverter has a strong pull-up and a weak pull-down, so a
  window closes fast and opens about 60 ps later, which leaves room for the
  dump in the 100 ps gap.
- The comparator's strobe passes six inverters, so that the tail turns on
  after the delayed late window has closed.
- The SR latch of the comparator is built from NOR gates behind an inverter on
  each StrongARM output, because a NAND latch on the StrongARM outputs loaded
  them unequally and acted as 1.6 mV of hysteresis.
- The transconductor's mirror is sized for speed (W 12 um, L 0.35 um LVT)
  instead of gain. Its gain is about 220 at O = 1.2 V against the plan's 500.
- The DAC unit is 0.9 um wide against the 1.5 um replica unit in the bias,
  and a fixed two-unit sink on the late side centres the trim range on the
  systematic early-late difference.
- The test mux connects the new source before it disconnects the old one.
  With the old source let go first, the switch charge kicked the
  transconductor input by up to 68 mV and left 1.5 to 1.8 mV between test
  mode and normal mode.
- The trim search takes the LSB from the two codes it measures, and weighs the
  mode difference when it picks between them.
- The tester fixture deskews each channel, as a tester does, so that the pins
  carry the frame times at typical.

## Open items

Every row not yet met, and every part of the specification not yet built,
stands in signoff/pending with its best figure and its reason.
