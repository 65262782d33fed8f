# Windows ahead of the signal path

The transconductor and the VDET path answer a step with a lag of roughly 100 to 200 ps. With the window switches one gate after their pins, the tail of an early pulse fell into the dump and the late window, and only 89% of a bit-0 pulse ended on the early capacitor at typical.

We delayed both window pins by four inverters inside winsw, equal for the early and late paths, and delayed the comparator's strobe by four more stages so that the tail current turns on after the delayed late window has closed. The one-pulse share is now 95.9% at tt and 96.3% at ss_cold (schematic). It is 88% at ff_hot, where the transconductor's mirror has no headroom left.
