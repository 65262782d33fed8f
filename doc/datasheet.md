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
| VDET | in | VREP plus pulses, below VREP + 0.3 V | detector output, 1 mV/uW |
| VREP | in | 1.2 V, driven through 100 ohm with 2 pF at the pin, as in the tester fixture | replica detector level |
| VTEST | in | VREP plus the test level, between VSS and VREP + 0.3 V | tester pin, 5 pF on chip |
| VRST | in | 1.2 V, driven through 200 ohm with 2 pF at the pin, as in the tester fixture | reset level of the integrators and of O |
| WIN_E, WIN_L | in | CMOS | early window 0 to 1.0 ns, late window 1.1 to 2.1 ns |
| STROBE | in | CMOS | comparator evaluates from 2.2 ns |
| RST | in | CMOS | integrators reset from 5.5 to 9.5 ns |
| TEST_EN | in | CMOS | 1 selects the test mux |
| TRIM0 to TRIM5 | in | CMOS | trim code, 32 is mid-scale |
| DOUT | out | CMOS | 1 when the late window held more charge |

## Operation

A frame starts with WIN_E. The window switches open four gate delays after
their pins, so that the windows line up with the lag of the detector path and
the transconductor, and the comparator's strobe is delayed by six stages, two
of them long-channel, so that it evaluates only after the late window switch
is off and its closing step has settled. On the extracted core the window
gates lag their pins by 0.5 ns at tt and 0.7 ns at ss_cold (make
inner-probes on commit 997191e). The dump switch conducts whenever neither window switch does. The DAC
sinks (2k - 61) Iu more from the late integrator than from the early one at
code k, from the release of RST to the strobe, and steers its current to VRST
while RST is high. Its steering switches have their gates swung between VSS
and VRST, so each works as a cascode above its sink, and the unit current
comes from a reference that follows the transconductor's gm, so the trim step
referred to VDET holds over the corners. DOUT holds its value until the next strobe, and the counter
takes it at the next rise of WIN_E.

In test mode the mux connects VTEST to the transconductor from the rise of RST
to the changeover after the early window and VREP from there to the next rise
of RST. The changeover starts one gate after the WIN_E pin falls, so VREP
connects about 0.2 ns after that edge. The transconductor lags its input by
about 0.3 ns, so this is after the early window's aperture at the
transconductor's input has ended, although the early window switch is still
on for another 0.12 ns at tt on the extracted core. At both changeovers the
new source is connected before the old one is let go, so each switch shares
its channel charge with a held input. The test and replica switches are
standard-Vt PMOS at 0.15 um in wells on VREP, which is why VTEST and VDET
must stay below VREP + 0.3 V.

## Characteristics

Every figure below comes from the clean-clone run of `.ci/run` of 2026-12-22 on commit c43f3ea, which ran `signoff run` on signoff/whaslice.toml and signoff/whaslice_core.toml at the corners tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C) and ff_hot (1.9 V, 85 C) and, where a row says so, on six or eight mismatch seeds at tt or at other supplies or temperatures. The slice's benches ran on the extracted core (transconductor, window switches, capacitor array and comparator, drawn in Magic and extracted with capacitance only) with the bias, the trim DAC and the test mux on their schematics; the table's status column calls that the schematic, because those three blocks have no layout yet. The block benches switch_ron and ota_dc, and the noise estimate's transconductor and comparator terms, run the blocks' schematics. The slice's benches and the tester's trim drive VREP from 1.2 V through 100 ohm with 2 pF at the pin and VRST through 200 ohm with 2 pF, as the tester fixture (benches/tester.inc) does, and the trim, the offset rows and the decision-time rows hold with that loading. With both pins driven through 100 ohm and without the 2 pF, the part trimmed by the tester's search fails the offset-after-trim row at tt and the decision-time row at ss_cold. The model rows (model_agreement's model side, model_ber, trim_monotonic and trim_step) come from the real-number model, whose parameters the same run measured in block runs on the slice with the extracted core at the row's corner and seed; model_agreement's transistor side is the slice itself. The logic rows come from the counter's RTL in Icarus, the flow rows from the counter's routed layout (OpenROAD, sky130hd), and the cosim rows from the RTL co-simulated with the slice. Both configurations ended SIGNOFF OPEN: every row that is missed or not built stands in signoff/pending with its reason. Only a last line of SIGNOFF PASS is signed off. The run took 1756 s of wall time and 12322 s of user CPU (59 s of system CPU) on eight cores, about 103 minutes on two at this machine's speed, where one search step took a median of 24.7 s of CPU (the run on 8752f0a took 9146 s of user CPU at 17 to 21 s a step).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bit errors, 64-frame pattern at 1 mV pulses, trim code at mid-scale | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bit errors, 64-frame pattern at 1 mV pulses, trimmed at each corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Input-referred offset after trim, magnitude | at most 0.2 | 0.1681 | mV | tt sample 3 | 0.0125 | 0.1681 | met on the schematic |
| Input-referred offset before trim (mid-scale code), magnitude | no limit | 4.3537 | mV | tt sample 1 | 1.04 | 4.3537 | measured on the schematic (stretch) |
| Trim range input-referred, the smaller half-span about mid-scale | at least 8 | 9.177 | mV | tt | 9.177 | 10.676 | met on the schematic |
| Decision valid after the late window closes, 1 mV pulse | at most 2.5 | 2.3514 | ns | ss_cold temp=-40 | 2.178 | 2.3514 | met on the schematic |
| Average power at 100 Mframe/s, test mode off | at most 0.5 | 0.48747 | mW | tt | 0.48747 | 0.48747 | met on the schematic |
| Bias settled to 5% after the supply ramp | at most 2 | 1.0002 | us | ss_cold | 0.7774 | 1.0002 | met on the schematic |
| Input-referred noise of the window difference, estimated from .noise | at most 300 | 358 | uV | ff_hot | 253.4 | 358 | missed on the schematic (stretch) |
| Model bit error rate at 2.5 mV pulses, estimated noise and 0.2 mV offset | at most 0.001 | 0.0003 |  | ff_hot | 0 | 0.0003 | met on the schematic (stretch) |
| Model against transistors, untrimmed trip point, model noise off | at most 0.1 | 0.085 | mV | tt sample 1 | 0.005 | 0.085 | met on the schematic |
| Counter bench around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Counter outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Counter setup slack, slow and fast corners, 5% derate | at least 0 | 3.483 | ns | tt | 3.483 | 3.483 | met |
| Counter hold slack, slow and fast corners, 5% derate | at least 0 | 0.237 | ns | tt | 0.237 | 0.237 | met |
| Counter violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Offset trimmed at typical, re-measured at 1.7 and 1.9 V and at -40 and 85 C, largest magnitude | no limit | 0.505 | mV | tt | 0.505 | 0.505 | measured on the schematic (stretch) |
| Input-referred offset after trim at the code the tester keeps from its test-mode trips, normal mode, magnitude, eight mismatch seeds | at most 0.2 | 0.1681 | mV | tt sample 3 | 0 | 0.1681 | met on the schematic |
| Input-referred zero-input integrator difference at code 32, no mismatch | at most 0.2 | 0.024064 | mV | tt | 0.024064 | 0.024064 | met on the schematic |
| Zero-input difference at code 32 at 1.7 and 1.9 V, no mismatch | at most 0.2 | 0.15145 | mV | tt vdd=1.9 | 0.10325 | 0.15145 | met on the schematic |
| Zero-input difference at code 32 at the supply ends, printed at every corner | no limit | 0.10325 | mV | tt vdd=1.7 | 0.10325 | 1.5469 | measured on the schematic (stretch) |
| Gain of a 1 mV level in the early window against the late window | at most 2 | 10.041 | % | ss_cold | 2.3862 | 10.041 | missed on the schematic |
| Test-mode against normal-mode zero-input difference at code 32, input-referred | at most 0.05 | 0.06932 | mV | ff_hot | 0.034225 | 0.06932 | missed on the schematic |
| Largest window, dump or reset switch resistance at 1.2 V | at most 1000 | 2145.2 | ohm | ss_cold | 2145.2 | 2145.2 | missed on the schematic |
| Share of a bit-0 pulse that ends on the early capacitor | at least 95 | 94.352 | % | ss_cold | 94.352 | 94.352 | missed on the schematic |
| Time constant of the VDET path into the transconductor input | at most 30 |  | ps |  |  |  | not measured |
| Headroom of the transconductor's mirror input node | at least 0 | 0.29648 | V | ss_cold | 0.29648 | 0.5109 | met on the schematic |
| DAC step from code 31 to 32 in LSB, six mismatch seeds | no limit | 1.1031 |  | tt sample 1 | 0.71567 | 1.348 | measured on the schematic (stretch) |
| Trim LSB input-referred, a level on VDET in normal mode | no limit | 0.29601 | mV | tt | 0.2958 | 0.34481 | measured on the schematic (stretch) |
| Trim range in tester units, the smaller half-span about mid-scale | no limit | 9.8638 | mV | tt | 9.8638 | 9.8638 | measured on the schematic (stretch) |
| Transconductor output at the late window's opening less at the early one's, against VRST | no limit |  | mV |  |  |  | not measured (stretch) |
| Late window length less the early window length | no limit |  | ps |  |  |  | not measured (stretch) |
| Test-path gain, a VTEST level in test mode against the same level on VDET in normal mode | no limit | 0.93063 |  | tt | 0.91101 | 0.97884 | measured on the schematic (stretch) |
| Test-mode against normal-mode zero-input difference at code 32, input-referred, six mismatch seeds | no limit | 0.025534 | mV | tt sample 1 | 0.00054526 | 0.11268 | measured on the schematic (stretch) |
| Weight of a charge on the transconductor input in the middle of the dump gap, against the late window | no limit | 0.046232 |  | tt | -0.57724 | 0.36022 | measured on the schematic (stretch) |
| Time constant of the transconductor input from the test pin | no limit |  | ps |  |  |  | not measured (stretch) |
| Time constant of the transconductor input from the replica pin | no limit |  | ps |  |  |  | not measured (stretch) |
| Lead of the WIN_E rise that the tester gives to put the pin edge on its frame time, extracted core | no limit | 165.06 | ps | tt | 144.06 | 238.82 | measured on the schematic (stretch) |
| Zero-input difference at code 32 with the late window 20 ps early at its pin, a gap of 80 ps | no limit | 0.17775 | mV | tt win_l_rise=169p | 0.15746 | 0.81746 | measured on the schematic (stretch) |
| Trim range input-referred, the smaller half-span about mid-scale, six mismatch seeds | no limit | 8.1893 | mV | tt sample 1 | 8.1098 | 9.3321 | measured on the schematic (stretch) |
| Bias and code-63 DAC current settled to 5%, VRST 1 us behind the supply ramp | no limit | 0.53548 | us | tt | 0.53548 | 1.0002 | measured on the schematic (stretch) |
| Smallest trim step of the model over the 64 codes, from the measured bit weights, input-referred | at least 0 | 0.3057 | mV | ff_hot | 0.3057 | 0.4016 | met on the schematic |
| Largest trim step of the model over the 64 codes, input-referred, six mismatch seeds, against twice the offset-after-trim limit | at most 0.4 | 0.4378 | mV | tt sample 4 | 0.3048 | 0.4378 | missed on the schematic (stretch) |
| Count read out on SDO less the ones DOUT gave at the counted WIN_E rises, counter RTL co-simulated with the slice in test mode, magnitude | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| DONE low after seven counted strobes and high after the eighth, same run | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |

The start-up row (bias settled to 5% after the supply ramp) is measured after a 1 us supply ramp. After a 10 ns ramp the tail current and the code-63 DAC current settle within 1.29 us at worst, at ss_cold (`make ramps`, doc/ramps.md, bias and DAC on their schematics), so power-up planned from the 1.0 us of the table is short for a fast ramp.

The configuration of the drawn core (signoff/whaslice_core.toml) times the decision on the extracted core inside the same slice, and counts the row as extracted only once the bias, the trim DAC and the test mux are drawn too (signoff/pending):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Decision valid after the late window closes, 1 mV pulse, extracted core | at most 2.5 | 2.3514 | ns | ss_cold temp=-40 | 2.178 | 2.3514 | met on the schematic |

## Curves

The curves are drawn by plot_datasheet.py in this folder from the clone of
the sign-off run named below, after `make scan` and `make decision-sweep` in
that clone.

![256-strobe counts against VTEST](scan_counts.png)

`make scan SEED=3 VTEST=-8m:8m:0.25m` in the clone of the sign-off run
(commit c43f3ea) steps the test pin on the model at tt, seed 3, with its
noise on, and reads each 256-strobe count through the counter's serial
read-out. The model's parameters came from block runs on the slice with the
extracted core (`make model`): untrimmed offset -4.02 mV, test-path gain
0.930, noise 374 uV rms. The count falls from 256 at -5.5 mV to 4 at -3.5 mV
and crosses 128 near -4.4 mV of VTEST, the part's untrimmed trip in tester
units.

![Trip point against trim code](trim_trips.png)

The normal-mode trip point of the model at tt against the trim code, with
the untrimmed offset left out, from the bench model_dac of the same run
(block runs on the extracted core, no mismatch). The trim reaches 10.4 mV at
code 0 and -10.1 mV at code 63 about code 32, in steps of 0.31 to 0.33 mV
(LSB 0.327 mV).

![Decision time against pulse amplitude](decision_time.png)

The decision time after the late window closes at its pin, for bit 1 and
bit 0 pulses of 0.5 to 10 mV, from `make decision-sweep CORNER=ss` in the
same clone (extracted core, ss_cold, -40 C, trimmed by the SAR to code 32).
At 1 mV it is 2.35 ns for bit 1 and 2.07 ns for bit 0, and at 0.5 mV 2.44 ns,
against the 2.5 ns that the specification sets at 1 mV.

## Trim

The tester's search (`make trim`) sets the code by successive approximation at
zero test level with 8-strobe counts. It then bisects the test-mode trip point
at the SAR code and at its neighbour and keeps the code with the smaller trip,
the SAR code on a tie. Near its trip the comparator alternates its decisions
from frame to frame (signoff/pending, comparator_memory), so a count reads 4
over a band of levels about 0.14 mV wide in tester units, and the trip is the
centre of that band. A bisection stops at its first count of 4, whose bracket
holds the centre. Only while those brackets cannot yet tell which of the two
codes has the smaller trip does the search bisect the edges of a band to
20 uV. The step between the two trips is the part's LSB in tester units, from
which the search brackets the untrimmed trip at code 32, reported in tester
units.

Production has no levels on VDET, so it keeps the code that the test-mode
trips choose. The bench then bisects the normal-mode trip at that code, with
the level carried by VDET in the early window, to the centre of its band, at
4 strobes a count: its magnitude is the offset after trim. A search took 21
to 33 steps at tt on the extracted core in the sign-off run named above. The
residual is up to half the local
trim step plus the difference between the test-mode and the normal-mode trip,
which has a standard deviation of 0.04 mV over seeds at tt (test_path,
extracted core, failure note testmux-mode-difference-seeds.md).

The test and replica switches have their wells on VREP, so the code that the
test-mode trips choose depends on how VREP and VRST are loaded. The trim, and
with it the offset and decision-time rows, hold with the loading that the pin
table gives, which is the tester fixture's. With both pins driven through 100
ohm and without the 2 pF, the part trimmed by the tester's search fails the
offset-after-trim row at tt and the decision-time row at ss_cold.

![Frames 5 to 8 at tt](frames_tt.png)

The figure shows four frames of the PRBS7 pattern at 1 mV pulses, at tt and
code 32, on the schematic of the first circuit, before the trim DAC and its
reference were changed (the frames deck, drawn by plot_frames.py in this
folder; not redrawn since). The integrator difference swings by tens of millivolts while the
switches move, and settles to about 2 mV of the right sign before the strobe.

## Test-mode counter

The counter (rtl/whaslice_counter.sv) samples DOUT at each rise of WIN_E,
counts the ones over 8 or 256 strobes, then freezes its 9-bit count and
raises DONE. The tester then reads the count on SDO with SCLK. The count is
static while DONE is high, so the read-out needs no synchroniser and WIN_E
may stop. Each sample is the decision of the strobe before it, so the first
count after a release of RST_N holds the decision of the frame in which the
release fell.

| Pin | Direction | Function |
|---|---|---|
| WIN_E | in | frame clock, DOUT is sampled on its rise |
| DOUT | in | slice decision |
| LONG | in | count length, 0 for 8 strobes and 1 for 256, held during a count |
| SCLK | in | read-out clock, each rise moves SDO to the next lower bit, ignored while DONE is low |
| RST_N | in | asynchronous reset, active low, clears the count, DONE and the read-out position |
| DONE | out | high from the last counted WIN_E rise until RST_N |
| SDO | out | the 9-bit count, MSB first, low while DONE is low and after the ninth bit |

A count is read as follows:

1. Set LONG, pulse RST_N low and release it away from a WIN_E rise.
2. Run frames. DONE rises on the 8th (or 256th) WIN_E rise after the release.
3. SDO carries bit 8 once DONE is high. Read it, raise SCLK, read bit 7, and
   so on. Eight SCLK rises read all nine bits.
4. Start the next count with RST_N.

The tester must start SCLK only once it has seen DONE high, because a rise
close to the DONE rise may skip the MSB. The reset release is not
synchronised, so it must keep 5 ns from the WIN_E and SCLK edges. The flow
times WIN_E at 100 MHz and SCLK at 25 MHz (doc/flow.md).

## Real-number model

The model (model/whaslice_model.sv) decides each frame from the window
difference in the specification's unit, late less early, referred to a DC
level on VDET during the early window:

    d = (g_L / g_E) v_L - (TEST_EN ? p_T v_T : v_E) + V_os + (TEST_EN ? V_m : 0)
        + sum over b of w_b (c_b - m_b) + n,   DOUT = (d > 0)

where v_E and v_L are the VDET levels over the early and late windows, v_T
the VTEST level, c_b the trim bits and m_b those of code 32, and n a seeded
Gaussian sample. A pulse of amplitude A counts as 0.537 A held over its
window.

| Parameter | Meaning | Block run |
|---|---|---|
| g_E, g_L | integrator difference per volt of a level in the early or late window | a 1 mV level on VDET in each window |
| p_T | VTEST gain against VDET | a 1 mV level on VTEST in test mode |
| V_os | untrimmed offset at code 32, normal mode | the zero-input integrator difference less the comparator trip |
| V_m | test mode against normal mode at zero input | the zero-input difference in test mode |
| w_0 to w_5 | trim step of each bit | each bit of code 32 turned over |
| n | noise of the window difference | the .noise estimate |

The block runs are made by model/params.tcl at the corner and seed of the
bench, in the slice's own netlist with a current source between the
integrator nodes added after every device, so that the mismatch draws keep
their order. The integrator difference is read where the comparator's clock
rises, because the DAC sinks until RST rises. The comparator trip is found
with the integrating capacitors in place, by bisecting charge moved between
them, once after a decision of 1 and once after a 0, because the comparator
leans against its previous decision near its trip. No parameter comes from
the slice's own trip point. `make model CORNER=tt SEED=3` prints the
parameters and `make scan SEED=3 VTEST=-8m:8m:0.25m` steps the test pin on
the model through the counter's read-out.

In the sign-off run named above, the model's untrimmed trip lies within
0.005 mV of the transistors' on seed 2 at tt, whose offset is -1.0 mV, and
within 0.075 and 0.085 mV on seeds 3 and 1, whose offsets are -4.3 and
+4.3 mV, so the error grows with the offset, at about 2% of it.

## Changes from the plan

The figures in this list come from single bench runs on the schematic or on the extracted core, as each says, each named in its failure note under doc/failures.

- The window switches and the dump run four gate delays behind their pins,
  the mux changeover one. With the switches one gate behind the pins, the
  tail of an early pulse spilled into the late window.
- Each window gate inverter has a strong pull-up and a weak pull-down, so a
  window closes fast and opens about 60 ps later, which leaves room for the
  dump in the 100 ps gap.
- The comparator's strobe passes six inverters, two of them at L 0.45 um, so
  that the tail turns on after the delayed late window has closed and its
  closing step has settled. With all six at 0.15 um the extracted core's
  comparator evaluated while INTL still took that step, and decode_typical
  made 14 errors at tt (signoff sim on the extracted core, failure note
  core-extracted-window-timing.md).
- The SR latch of the comparator is built from NOR gates behind an inverter on
  each StrongARM output, because a NAND latch on the StrongARM outputs loaded
  them unequally and acted as 1.6 mV of hysteresis.
- The transconductor's mirror is sized for speed (W 12 um, L 0.35 um LVT)
  instead of gain. Its gain is about 220 at O = 1.2 V against the plan's 500.
- The DAC reference is a Vgs/R current whose mirror diode also takes a PTAT
  current, and its replica is 193 units of the DAC's own sink. With PTAT
  plus Vgs/R the input-referred LSB spread by 1.9 times over the corners,
  because the PTAT share fell faster than the pair's gm at ss_cold; now the
  spread is 3%. The Vgs/R mirror is L 4 um, so that its mismatch moves the
  unit current by about 2% rather than 7%.
- The DAC's steering switches are cascodes with their gates at VRST, its pass
  devices are 4 um, and a fixed sink centres the range. The code-63 current therefore needs VRST as well as the bias, and the
  start-up bench ramps VRST with the supply and once 1 us behind it. With the gates at
  VDD the sink nodes followed the late integrator by an amount set by VDD,
  which made the zero-input difference move by 0.6 mV from 1.8 to 1.9 V.
- The late window's opening pull-down is 0.47 um against 0.51 um for the
  early one, because the test mux loads WIN_E and the two windows otherwise
  differ in length by 8 to 16 ps. Both are weaker than the first circuit's,
  which holds the late opening back and keeps the test-mode difference inside
  0.05 mV at ss_cold and ff_hot.
- The dump PMOS is a standard-Vt device of 8 um at 0.15 um rather than the
  LVT window device. It settles O within the dump gap, so the zero-input
  difference no longer follows the gap length on the schematic. The DAC's
  fixed sink is one unit on the early side, which centres the systematic
  difference of the extracted core at tt.
- The comparator's input pair is 8 um (two 4 um fingers). A wider pair lowers
  its noise further but, at ss_cold and -40 C, couples the strobe into both
  integrators enough to turn a 1 mV decision.
- The test mux connects the new source before it disconnects the old one.
  With the old source let go first, the switch charge kicked the
  transconductor input by up to 68 mV and left 1.5 to 1.8 mV between test
  mode and normal mode. Its test and replica switches are standard-Vt PMOS of
  12 um at 0.15 um in wells on VREP rather than LVT devices, and the
  changeover starts from the first of its four delay stages. With 4 um LVT
  switches the random mismatch of the changeover charge spread the difference
  between test mode and normal mode over -0.35 to +0.23 mV on 24 seeds at tt,
  against -0.11 to +0.09 mV now (test_path, extracted core). The test-path
  gain is 0.93 at tt.
- The trim search takes the LSB from the two codes it measures and picks
  between them by their test-mode trips alone, each the centre of its band of
  alternating decisions where the pick needs it. The brackets of the SAR code
  and its neighbour reach 0.6 mV in tester units, the largest LSB over the
  corners, so that an ss_cold part needs no bracket move.
- The tester fixture deskews each channel, as a tester does, so that the pins
  carry the frame times at typical with the extracted core's pin loads
  (bench deskew).
- The decision time is measured on a part trimmed at the corner and
  temperature where it runs, with the tester's SAR, as every part is trimmed
  before it ships. At code 32 the extracted core's difference at ss_cold
  moves by 1.1 mV at the integrators between -40 and 85 C, more than a 1 mV
  pulse gives there (decision and integrator decks on the extracted core,
  failure note decision-untrimmed-temperature.md).

## Layout

![Drawn core](layout.png)

The core is 77.4 x 115.8 um, drawn by the Magic scripts in layout/ (doc/layout.md
has the floorplan and the blocks): comparator at the bottom, capacitor array,
window switches, and the transconductor upside down at the top, with every
signal in a channel on the left and the supplies in two straps on the right.
Each integrator carries about 60 fF of wiring and O about 34 fF in the
extracted netlist of commit 997191e, so the integrator gain of a 1 mV level
is 1.87 at tt in the integrator bench of the clean-clone run on 997191e
(extracted core), against 2.8 on the schematic.

## Open items

Every row not yet met, and every part of the specification not yet built,
stands in signoff/pending with its best figure and its reason.
