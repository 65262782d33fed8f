# OTA gain limited by the PMOS side

With an LVT mirror of W 16 um, L 0.5 um and cascodes of L 0.35 um, the PMOS side had about 150 kohm of output resistance and the gain stayed between 130 and 210 (ota_dc, tt, schematic). Short LVT PMOS devices have a low intrinsic gain, and a single narrow diode for VPC either pushed the mirror into triode or left the cascodes without room. We moved the mirror to W 120 um, L 1 um, the cascodes to W 24 um, L 0.7 um, and derived VPC from a stacked replica of the mirror device and a narrow cascode in the bias. The gain is now 657 at tt and 733 at ss_cold with o_cap_ff of 19.8 and 17.9.

At ff_hot the wide-swing window, which is roughly the mirror's |Vt| less the cascode's Vdsat, closes at 142 uA of tail current. The diode-side cascode then sits in triode, the two mirror devices see different Vds, and the zero-input current is -2.1 uA with a gain of 495 and 24.7 fF on o. This is still open. Shorter cascodes reopen the window but lose gain, and wider ones add capacitance on o.
