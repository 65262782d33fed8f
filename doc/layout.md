# Layout of the core

The core is drawn by Magic Tcl scripts in layout/, one block a file. Each file
defines one procedure that draws its block as a cell with the kit's device
generators and wires it by explicit paths. Three blocks are drawn so far.

| Cell | Script | Size | Pins |
|---|---|---|---|
| caps | layout/caps.tcl, `caps::draw` | 19.56 x 19.46 um | INTE metal4 at (0.30, 9.13), INTL metal4 at (19.26, 10.33), VSS metal3 along the bottom and top edges |
| comparator | layout/comparator.tcl, `comparator` | 47.6 x 18.4 um | VSS and VDD metal1 rails (0 to 1.2 um, 17.0 to 18.2 um), STROBE, INP, INM and OUT metal2 at the left edge (y 2.35, 7.55, 9.05, 14.30 um) |
| ota | layout/ota.tcl, `ota` | 37.0 x 56.8 um | VSS and VDD metal1 rails (0 to 1.2 um, 55.6 to 56.8 um), VBN, INM, INP, VCN, VPC and O metal2 at the left edge (y 12.275, 19.2, 26.6, 37.6, 40.68, 42.5 um) |

The capacitors are a 2 x 2 common-centroid array of 100 fF units, INTE on one
diagonal and INTL on the other, each net routed on metal4 with one metal5 hop
of equal length over the other's track. The comparator's input pair is a
cross-coupled quad of 4 um halves, with no dummies.

The comparator is drawn as two mirror images about an axis through the quad.
Each device of the on side (XM3, XM5, XM7, XM9, XMNON, XMPON, one finger of
XM0 and the SR half driven by set) faces its twin at the mirrored place, and
twin nets run on tracks of the same height. The nets that reach the other
half (INP and INM, xn and xp, on and op, q_b and q) swap heights at the
axis, one on metal2 and its twin on metal4 over it. Each twin track also
covers the mirror image of its twin's, so INP and INM, which leave at the
left edge, end in equal stubs at the right edge. The strobe buffer stands
beyond the left half and the output inverter beyond the right half, outside
the twin tracks. On the extracted core (make layout, signoff extract,
capacitance only) on and op carry 13.44 and 13.46 fF of wiring, xn and xp
9.87 and 9.94 fF, set and reset 6.32 fF each, and INTE and INTL couple to
each comparator net within 0.07 fF of each other, twin for twin.

In the transconductor, each input device is split into two 32 um halves of
four fingers. XM1 takes the lower left and upper right halves and XM2 the
other two, so the two rows of eight fingers share their tail strips. A
one-finger dummy (W 8 um, L 0.18 um) ends each row on both sides, four in
all, with gate, source and drain on VSS through the substrate ring round the
quad. The tail runs along the VSS rail as one 18-finger device. The
cascodes, the PMOS mirror and its cascodes are pairs of equal devices side by
side, the PMOS in one n-well with ntap along the VDD rail and both sides. The
two MIM capacitors stand to the right, CVCN beside the quad and CVPC beside
the PMOS, with no metal3 under them but their own plates.

## Checks run on each cell alone

- Magic's full rules (`drc style drc(full)`): 0 errors for all three cells.
- The kit's KLayout deck, sky130A_mr.drc, on one thread with
  `-rd feol=1 -rd beol=1 -rd offgrid=1`: 0 items for all three cells. Note that the
  deck checks no front-end or back-end rule without these options.
- Netgen against the block's netlist: caps matches tests/cases/caps.spice,
  and comparator matches build/xschem/comparator.spice once its cw_* wire
  loads are taken out, as they will be when the core is drawn. The
  transconductor's schematic has lost its wire loads, and ota matches
  build/xschem/ota.spice with its four shorted dummies added to a copy.
  The sign-off drops shorted dummies, so the schematic does not carry them.

These checks were run by hand. The top cell, the window switch cell, `make ext` and the sign-off of the drawn core are not built yet
(signoff/pending).

## Hazards

- The generators paint at the origin whatever the box is, so each script
  draws a device there and moves it into place.
- Magic's `load` reads any cell of the same name already in the current
  folder, so each procedure erases its cell first. Run the scripts from
  build/.
- A lone MIM unit extracts about 4.8 fF from its top to its bottom plate in
  Magic, which the MIM model may already hold. Check this before the core's
  extracted capacitance is trusted.
- The MIM generator sets the cell's FIXED_BBOX to its own outline, which
  Magic writes as a boundary shape. layout/ota.tcl sets it to the cell's
  outline after the last capacitor.
- In the transconductor, Magic's extraction (capacitance only, run by hand on
  the drawn cell) gives 7.4 fF of wiring on O, 10.4 fF on mi, 20.2 fF on d1
  and d2 and 55 fF on tail. About 11 fF of each drain is the sidewall between
  the pair's interleaved source and drain strips.
