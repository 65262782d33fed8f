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
early window and read the decisions.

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

RESULTS_TABLE

## Use

Two commands do everything, set-up included:

| Command | What it does |
|---|---|
| `make sim CORNER=tt` | builds the netlists and runs the whole slice on transistors with a 64-frame PRBS7 pattern at 1 mV pulses, 1 ns PPM shift and 10 ns frame, then prints the decoded bits and the bit errors (CORNER is tt, ss or ff; CODE sets the trim code, 32 by default) |
| `make check` | builds the netlists, runs the tcltest suite, runs `signoff run` on each configuration in signoff/ and prints signoff/pending; `.ci/run` installs the packages and then calls it |

Other targets:

| Command | What it does |
|---|---|
| `make trim SEED=3 CORNER=tt` | the tester's search on transistors: the code, the offsets before and after trim, and the normal-mode offset at the code found |
| `make bench DECK=benches/NAME.sp CORNER=tt` | one bench at one corner, outside sign-off |
| `make test` | the tcltest suite alone |
| `tclsh model/noise.tcl tt` | the noise estimate alone |

## Tools

The project needs ngspice, xschem, tclsh with tcllib and tcltest, GNU make,
and the SKY130 kit under `PDK_ROOT` (sky130A). Sign-off is the `signoff` command,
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
| model/ | noise estimate (the real-number model is not built yet) |
| signoff/ | sign-off configuration, copy of the locked limits, pending list |
| doc/ | datasheet, design review, design notes |
| tests/ | tcltest suite, cases and planted faults |
