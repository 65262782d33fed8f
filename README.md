# whaslice

whaslice is the baseband decision slice of a non-coherent impulse-radio
receiver for a 60 GHz indoor link, on SKY130. It decides one
pulse-position-modulated bit per 10 ns frame from 537 ps detector pulses of
1 mV. One cascoded NMOS transconductor compares the detector output with a
replica detector level, and transmission gates steer its current onto an early
and a late 200 fF MIM capacitor for 1 ns each, with a 100 ps dump gap between
the windows. A StrongARM comparator picks the larger charge and an SR latch
holds the bit. A 6-bit current DAC at the integrator nodes trims the offset,
and its reference tracks the transconductor's gm so that the trim step holds
over temperature. A test mux lets a production tester put a DC level on the
early window and read the decisions. The core (transconductor, window
switches, capacitor array and comparator) is drawn in Magic, and every bench
of the slice runs on its extracted netlist.

```
 VDET ─┐
VTEST ─┤ testmux ── inp ──┐
 VREP ─┤  (5 pF on VTEST) ├─ ota ── o ──┬─ sw_e ── int_e ─┬─ C_E ─┐
       └──────────────────┘  (cascoded) ├─ sw_l ── int_l ─┼─ C_L ─┤ comparator ── DOUT
                                        └─ dump ── VRST   │       │  (StrongARM + SR)
   bias ── tail and cascode biases,      trimdac ─────────┴───────┘
           DAC reference                 reset switches ── VRST
```

## Results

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

## Use

Two commands do everything, set-up included:

| Command | What it does |
|---|---|
| `make sim CORNER=tt` | builds the netlists and runs the whole slice on transistors with a 64-frame PRBS7 pattern at 1 mV pulses, 1 ns PPM shift and 10 ns frame, then prints the decoded bits and the bit errors (CORNER is tt, ss or ff; CODE sets the trim code, 32 by default) |
| `make check` | builds the netlists, draws the core and compiles the counter for co-simulation, runs the tcltest suite, runs `signoff run` on the configurations in signoff/ side by side and prints their reports and signoff/pending; `.ci/run` installs the packages and then calls it |

Other targets:

| Command | What it does |
|---|---|
| `make trim SEED=3 CORNER=tt` | the tester's search on transistors: the code that production keeps from its test-mode trips, the offset before trim and the test-mode trip at that code (tester units), and the normal-mode trip there, whose magnitude is the offset after trim |
| `tclsh tester/trim.tcl -drift tt 0` | the same search, then the normal-mode offset at the code found, re-measured at 1.7 and 1.9 V and at -40 and 85 C |
| `make cosim` | compiles the counter RTL with Icarus into build/cosim/whaslice_counter.vvp, which the cosim bench runs through d_cosim beside the slice |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive ranges that the sign-off corners do not hold; writes doc/crossings.md |
| `make ramps` | the start-up bench at every corner after 10 ns and 100 us supply ramps; writes doc/ramps.md |
| `make bench DECK=benches/NAME.sp CORNER=tt` | one bench at one corner, outside sign-off |
| `tclsh tester/trim.tcl -decision ss_cold 0` | the tester's SAR at a corner, then the pattern at the code found, with the decision time after the late window closes |
| `make layout` | draws the core in Magic (build/layout/whaslice_core.gds) |
| `make ext` | draws the core and extracts it, capacitance only, with `signoff extract` (build/extracted/whaslice_core.spice) |
| `make inner-probes` | window_edges and testmux_timing on the extracted core with flat inner-net names, at tt and ss_cold |
| `make layout-plot` | draws doc/layout.png from the GDS with KLayout's Python |
| `make model CORNER=tt SEED=3` | compiles the real-number model, measures its parameters in block runs on the slice with the extracted core (CORE=schematic for the core's schematic) and prints them; writes build/model/tt_3/params.txt |
| `make scan SEED=3 VTEST=-8m:8m:0.25m` | steps the test pin on the model with its noise and prints the 256-strobe count at each level, read through the counter's serial read-out (CORNER as for make model; measures the parameters first if build/model holds none for that corner and seed) |
| `make decision-sweep CORNER=ss` | the SAR at the corner on the extracted core, then the decision time at pulses of 0.5, 1, 2, 5 and 10 mV |
| `make flow` | the kit's stock OpenROAD flow (sky130hd) on the counter, in build/flow; prints its worst setup and hold slack over the slow and fast corners and its violations |
| `make logic` | the counter's self-checking bench around the model (two parameter files with offsets of both signs) and its reset test in Icarus; prints the failed checks and unknown outputs, and writes its logs in build/logic |
| `make test` | the tcltest suite alone |
| `tclsh model/noise.tcl tt` | the noise estimate alone |

## Tools

The project needs ngspice, xschem, Magic, tclsh with tcllib and tcltest, GNU
make, Icarus Verilog (version 13.0 here, with `iverilog -g2012`), OpenROAD
with OpenROAD-flow-scripts under `FLOW_HOME` and KLayout for the counter's
flow, and the SKY130 kit under `PDK_ROOT` (sky130A and its sky130_fd_sc_hd
cells). Every package that the
specification names is served here, so none is replaced. The frame plot and
the datasheet's curves in doc/ (doc/plot_datasheet.py, from the clone of a
sign-off run after make scan and make decision-sweep) are drawn with
Python's matplotlib, and the layout picture with KLayout's Python module,
which only those plots need. Sign-off is the `signoff` command,
which the project does not contain. `signoff run signoff/whaslice.toml` runs
every bench at the corners and mismatch samples of the locked limits and
judges each figure. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in signoff/pending, which CI
prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics and symbols |
| spice/ | SPICE above the leaves (whaslice_core, whaslice) |
| benches/ | ngspice decks, one per bench, and the tester fixture |
| tester/ | the tester's search in Tcl, corner headers |
| model/ | the real-number model (SystemVerilog) and its testbenches, the block runs that give its parameters, the noise estimate |
| layout/ | Magic Tcl scripts of the drawn core: one a block, the top cell, shared painting procedures, the layout picture |
| signoff/ | sign-off configurations of the slice and of the drawn core, copies of the locked limits, pending list |
| doc/ | datasheet, design review, layout note, crossings and ramps records, failure notes |
| rtl/ | the test-mode counter (SystemVerilog) |
| tb/ | the counter's bench around the model, its reset test and their runner, the scan testbench |
| flow/ | the counter's OpenROAD flow: config.mk, SDC, run script and timing script |
| tests/ | tcltest suite, cases and planted faults |
