# First top cell coupled clocks into one integrator

The first top cell ran every signal in one metal3 column a net, in the order
VREP, INP, VBN, VPC, VCN, O, VRST, RST, WIN_L, WIN_E, INTL, INTE, STROBE,
DOUT, and brought INTL back from the right side of the capacitor array over
its top on metal4. On the extracted core (capacitance only, `signoff sim
signoff/whaslice.toml integrator --corner tt`) the zero-input difference at
code 32 was 13.2 mV input-referred and the window gain match 4.5%, against
0.03 mV and 0.3% on the schematic.

The extracted netlist showed the cause. WIN_E coupled 3.45 fF to INTL and
0.14 fF to INTE, STROBE 1.18 fF to INTE and 0.11 fF to INTL, and the INTL
detour gave INTL 5 fF more wiring than INTE. Inside the window switch cell,
INTE ran beside n_r and INTL beside p_r (see winsw-layout-tracks.md), which
gave most of the 13 mV: the reset gate lines kicked the two integrators
apart as RST released them.

We put the integrator columns between VSS shield columns, a shield between
each pair of clock columns, took both capacitor pins out on the left over
tracks that span the array, and ran every other column only as far as its
pins. The integrators then differ by 0.5 fF in all, and the zero-input
difference fell to 0.6 mV, the rest coming from the window switch cell.
