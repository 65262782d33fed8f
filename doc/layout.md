# Layout of the core

The core whaslice_core is drawn by Magic Tcl scripts in layout/, one block a
file. Each block script defines one procedure that draws its block as a cell
with the kit's device generators and wires it by explicit paths, and
layout/whaslice_core.tcl places the four cells and wires them together.
`make layout` writes build/layout/whaslice_core.gds, and `make ext` extracts
it with `signoff extract` (capacitance only) into build/extracted/. Neither is
committed. layout/draw.tcl holds the painting procedures that the scripts
share, and layout/plot.py draws doc/layout.png from the GDS.

![Drawn core](layout.png)

## Floorplan

The blocks are stacked with their left edges on one line, 2.4 um apart:
the comparator at the bottom, then the capacitor array, the window switches
and the transconductor. The transconductor is upside down, so that its
output and its VDD rail face the window switches and O stays short. The core
is 77.4 x 115.8 um.

| Cell | Script | Size | Placed at |
|---|---|---|---|
| comparator | layout/comparator.tcl, `comparator` | 50.0 x 18.4 um | (21.2, 0) |
| caps | layout/caps.tcl, `caps::draw` | 19.56 x 19.46 um | (21.2, 20.8) |
| winsw | layout/winsw.tcl, `winsw` | 47.15 x 13.59 um | (21.2, 42.66) |
| ota | layout/ota.tcl, `ota` | 37.0 x 56.8 um | (21.2, 58.16), mirrored |

Every signal runs in a channel left of the blocks, one metal3 column a net,
with a metal2 stub (metal4 for the capacitor pins) into each block pin. A
port's column runs on to the bottom edge, or to the top edge for the
transconductor's inputs and bias lines, and carries the port label there.
VSS shield columns flank INTE and INTL and stand between the clock columns,
whose edges overlap in time. The block rails join two metal3 supply straps
right of the blocks, and the capacitors' bottom plates join the VSS strap on
metal3.

| Ports at the bottom edge | Ports at the top edge | On the supply straps |
|---|---|---|
| WIN_L, WIN_E, RST, STROBE, DOUT, VRST, INTE, INTL | INP, VREP, VBN, VPC, VCN | VSS, VDD |

## Blocks

The capacitors are a 2 x 2 common-centroid array of 100 fF units, INTE on one
diagonal and INTL on the other. Both nets leave on the left on metal4 tracks
that span the array, with one metal5 hop of equal length over the other's
track.

In the transconductor, each input device is split into two 32 um halves of
four fingers. XM1 takes the lower left and upper right halves and XM2 the
other two. A one-finger dummy (W 8 um, L 0.18 um) ends each row on both
sides, four in all, with gate, source and drain on VSS. The tail runs along
the VSS rail as one 18-finger device, and the two MIM capacitors stand beside
the devices with no metal3 under them but their own plates.

In the window switches, the late half is the mirror image of the early half
about the dump gate. INTE and INTL run the full width inside a band of VRST
shield tracks, and every stub that crosses the band crosses both integrator
tracks, so both couple alike to each switching net. Both window pins run the
full width on their own tracks, with the window gate lines between them.

The comparator is drawn as two mirror images about an axis through its
input quad, a cross-coupled quad of 4 um halves. Each device of the on side
(XM3, XM5, XM7, XM9, XMNON, XMPON, one finger of XM0 and the SR half driven
by set) faces its twin at the mirrored place, and twin nets run on tracks of
the same height. The nets that reach the other half (INP and INM, xn and xp,
on and op, q_b and q) swap heights at the axis, one on metal2 and its twin on
metal4 over it. Each twin track also covers the mirror image of its twin's,
so INP and INM, which leave at the left edge, end in equal stubs at the right
edge. The strobe buffer stands beyond the left half, its two long-channel
delay stages (L 0.45 um) in wider slots, and the output inverter
beyond the right half. On the extracted core of commit 997191e (make layout, signoff extract,
capacitance only) on and op carry 13.44 and 13.46 fF of wiring, xn and xp
9.87 and 9.94 fF, set and reset 6.32 fF each, and INTE and INTL couple to
each comparator net within 0.07 fF of each other, twin for twin.

## Checks

The sign-off runs Magic's full rules, the kit's KLayout deck and the LVS on
the core (`signoff run signoff/whaslice_core.toml`). While drawing, each cell
was also checked alone: Magic's full rules, the KLayout deck on one thread
with `-rd feol=1 -rd beol=1 -rd offgrid=1` (the deck checks no front-end or
back-end rule without these options), and netgen against the block's
netlist. The transconductor matches its netlist once its four shorted
dummies are added to a copy; the sign-off drops shorted dummies, so the
schematic does not carry them.

The planted layout fault tests/faults/layout_cap_via.patch leaves out the
via3s that join the capacitor array's pins to the INTE and INTL columns.
The analog configuration expects it to fail lvs.

## Hazards

- The generators paint at the origin whatever the box is, so each script
  draws a device there and moves it into place.
- Magic's `load` reads any cell of the same name already in the current
  folder, and `erase` keeps a stale cell's instances, so each procedure
  clears its cell first and `make layout` removes the old .mag files.
- The MIM generator sets the cell's FIXED_BBOX to its own outline, which
  Magic writes as a boundary shape. The capacitor and transconductor scripts
  set it to the cell's outline after the last capacitor.
- `findlabel` leaves the box where it was when a label is missing, so the
  top script parks the box off the cell first and stops on a missing pin.
- Magic keeps a device placed off the 5 nm grid whole in its .mag, but the
  GDS it writes splits its wiring, so a fractional slot in the comparator
  script rounds each device centre to the grid.
- A lone MIM unit extracts about 4.8 fF from its top plate's metal4 to its
  bottom plate, which the kit's MIM model, with its own perimeter term, may
  already hold. It adds about 10 fF to each integrator, alike on both.
- signoff maps a probe of an inner net onto the extracted netlist only where
  the deck instantiates the core itself. The slice's benches reach the core
  through whaslice, so `make inner-probes` runs window_edges and
  testmux_timing with the flat names in their place (signoff/pending).
