# OTA mirror too slow for 1 ns windows

The mirror of W 120 um and L 1 um put about 2 pF on its gate node mi and a large drain on p6. For a 1 mV step on INP, with O held at 1.2 V, only 42% of the steady-state charge reached O in the first ns and 79% in the second (ota_dc, tt, schematic). After O was kicked by 100 mV, the output current took about 2 ns to return within 0.05 uA. The lag came from the mirror half of the differential current, which has a time constant near 1.3 ns, and from the cascode gate line VCN. That line is held only by the replica diode of a few uA, so the overlap of the NMOS cascode coupled each kick of O onto it and it recovered in about 1 ns.

We moved the mirror to the minimum LVT length (W 12 um, L 0.35 um), the PMOS cascodes to W 28 um, L 0.6 um, the NMOS cascodes to W 12 um, L 0.25 um and the pair to W 64 um, L 0.18 um. We also put 0.8 pF of MIM on VCN and 0.4 pF on VPC inside the OTA. The VPC replica in the bias follows the mirror at the same L and current density. At tt the first-ns charge is now 78%, the recovery takes 313 ps up and 273 ps down, and the gain at O = 1.2 V is 216 (ota_dc, schematic).

The 97% aim is out of reach with this topology. Each internal node sits between 60 and 150 ps, because an LVT PMOS of L 0.35 um with the 0.45 V left above O = 1.35 V has a transit time near 0.1 ns at any width or current. The pair drains and the PMOS cascode node are limited in the same way. Shorter NMOS cascodes and pairs gained about 2 points and cost most of the gain. The short mirror also lowers the gain at O = 1.35 V to about 100. At ff_hot the wide-swing window is closed: mi sits at 1.42 V against 1.2 V on O, the diode-side cascode is in triode, and the zero-input current is 3.1 uA.
