# Matching capacitor on INM for the feed-forward capacitor

A feed-forward capacitor from INP to O loads INP alone. To keep the two inputs' loads equal we added a matching kit MIM capacitor of the same size from INM to VSS inside the ota cell, with 50 and 100 fF on each input. A capacitor from INM to O cannot be used, because for a differential input it cancels the feed-forward current of the INP capacitor exactly.

The runs were made with tester/rundeck.tcl on a copy of the cell netlists (schematic, tt, ss_cold and ff_hot, no mismatch). Every figure of ota_dc, test_path and integrator stayed within 0.01 of the run without the INM capacitor. With 100 fF on each input, test_path gave a gap weight of 0.27, 0.07 and 0.54 and a mode difference of -0.509, -0.731 and -0.216 mV at tt, ss_cold and ff_hot, and integrator a gain match of 8.8%, 15.2% and 6.5%.

INM is the VREP pin, which the benches hold with 2 pF behind 100 ohm, so another 100 fF there changes nothing. The imbalance that matters is on the output side. The INP capacitor carries each spike of O back onto INP, and INM sees no such path (see "Feed-forward capacitor from INP to O"). We dropped the INM capacitor.
