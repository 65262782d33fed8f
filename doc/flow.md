# Place and route of the test-mode counter

The test-mode counter whaslice_counter (rtl/whaslice_counter.sv) goes
through the stock OpenROAD-flow-scripts flow on sky130hd, from synthesis to
the routed GDS. flow/config.mk sets the design, floorplan and corners,
flow/constraint.sdc holds the constraints, and flow/run.sh runs the flow,
times the routed design and prints the figures. `make flow` runs it by hand
in build/flow/, and the sign-off bench `flow` runs it in its own folder.
Nothing that the flow writes is committed.

The counter has 23 registers in two clock domains. WIN_E clocks the ones
count, the strobe count and DONE, and SCLK clocks the 4-bit index of the
serial read-out. SDO is a multiplexer of the frozen count, selected by the
index.

## Floorplan

The die is 60 x 60 um with a 50 x 50 um core (snapped by the flow to the
unithd sites), and the design fills 58% of the core. The stock sky130hd power
grid is used: metal1 rails on the rows, with metal4 and metal5 straps. The
pins are left to the flow's I/O placer on metal2 and metal3, because the
counter's place beside the slice is not drawn yet.

| Cells after routing | Count | Area (um^2) |
|---|---|---|
| Registers (dfrtp_1) | 23 | 575.6 |
| Logic and inverters | 72 | 656.9 |
| Clock buffers and inverter | 7 | 87.6 |
| Repair and port buffers | 7 | 60.1 |
| Tap cells | 30 | 37.5 |

## Clocks and ports

Both clocks come from outside and are propagated after the clock tree is
built. Their uncertainty is 0.2 ns for setup and 0.05 ns for hold. Every
input is driven by a buf_2 and every output drives 10 fF.

| Clock | Port | Period | Source |
|---|---|---|---|
| win_e | WIN_E | 10 ns | frame clock, 100 MHz |
| sclk | SCLK | 40 ns | tester's read-out clock, 25 MHz |

| Port | Direction | Clock | Delay (min / max) |
|---|---|---|---|
| DOUT | input | win_e | 2.2 / 4.6 ns |
| DONE | output | win_e | 0 / 2.0 ns |
| SDO | output | sclk | 0 / 10.0 ns |
| LONG_COUNT | input | none | false path |
| RST_N | input | none | 5 ns bound |

The DOUT delays follow from its valid window, which runs from 5.4 ns before to
2.2 ns after each WIN_E rise at the pin. They count from the WIN_E pin, not
from the registers' clock, because the comparator's window is defined there.

## Exceptions

| Exception | Reason |
|---|---|
| False path from LONG_COUNT | The pin is set before the reset is released and held for the whole count. |
| 5 ns maximum delay from RST_N, no hold check | The tester releases the reset away from the edges of both clocks, so the release must only reach every register within half a frame. |
| 20 ns maximum delay from win_e to sclk, clock latency ignored, no hold check | The count and DONE are frozen while DONE is high, so the read-out takes them without a synchroniser. The bound of half an SCLK period covers the tester's wait between seeing DONE and its first SCLK rise. |

The bound from win_e to sclk also covers the path from the count through the
multiplexer to SDO, where OpenSTA subtracts the 10 ns output delay from it.

## Corners and derates

The kit has no sky130hd library at the ends of the 1.7 to 1.9 V range, so
the slow corner is ss at -40 C and 1.6 V and the fast one is ff at -40 C and
1.95 V. The slow corner is cold because at 1.6 V the cells are slower at
-40 C than at 100 C. The SDC derates cell and net delays by 0.95 early and
1.05 late, on clock and data paths alike.

The flow repairs both corners at once (CORNERS = slow fast) with 0.1 ns
margins for setup and hold. After routing, run.sh times the final database
with the parasitics that OpenRCX extracted from the routed design. It loads
one corner in each OpenROAD session, reads the committed SDC and takes the
worst setup and hold slack over every timed path, the reset's 5 ns bound
included. The figures are the worse of the two corners.

## Results

These figures come from the routed layout, from the bench flow in the
clean-clone run of `.ci/run` on commit 92cf914, after DOUT was made the
count's enable rather than the carry into its adder chain. `make flow` by
hand gave the same figures.

| Figure | Slow | Fast | Sign-off |
|---|---|---|---|
| Setup slack | 3.483 ns | 4.792 ns | 3.483 ns |
| Hold slack | 0.874 ns | 0.237 ns | 0.237 ns |
| Detailed-route violations | | | 0 |
| Antenna violations (nets) | | | 0 |
| KLayout DRC items on the GDS | | | 0 |

With DOUT as the carry into the lowest of eight half adders, the first
layout (flow files of commit f3745b2) had 0.473 ns of setup slack at the
slow corner, because DOUT arrives 4.6 ns into the frame and then crossed the
whole chain. As the count's enable it drives one multiplexer level.

The flow took 77 s of wall time in that run, and 104 s of wall time and
97 s of CPU time by hand with NUM_CORES = 2. Detailed routing is the longest step. ORFS's KLayout DRC deck
asks for four threads; it ran in about 10 s on one core's worth of CPU.

## Notes on the RTL

- The crossing into the read-out is safe only if the tester starts SCLK
  after it has seen DONE high. An SCLK rise close to the DONE rise can load
  an index of 0 or 1, and the MSB is then lost.
- The reset has no synchroniser for its release. Both domains rely on the
  tester releasing RST_N away from the clock edges.
