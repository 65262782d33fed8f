# Systematic early-late difference at mid-scale

After the switch timing was settled, the slice decoded every frame of the PRBS7 pattern as 1 at code 32 (decode_typical, tt, schematic). The zero-input difference was 0.48 mV input-referred with the late integrator higher. The DAC starts sinking at the release of RST, so the late integrator has drifted further from VRST than the early one when its window opens, and the charge shared with the switch and output capacitance differs between the two windows by about one LSB.

We added a fixed two-unit sink, made of the DAC's own unit device and steered to the late side like a set bit. Code k now sinks (2k - 61) Iu more from the late integrator. The zero-input difference at code 32 is 0.078 mV at tt and the pattern decodes with zero errors there. The offset moves with corner (it is trimmed at each corner in decode_trimmed).
