# Trim DAC range after the cascoded steering

We now run each steering switch saturated, with its gate driven to VRST by an inverter that the VRST pin supplies. The switch cascodes its sink, which cuts the DAC output conductance from about 26 nS to 2.4 nS at code 32, holds the sink nodes near 0.64 V at tt (0.51 V at ss_cold, 0.77 V at ff_hot), and keeps their capacitance off ml and me. With the 20 um sinks of the first circuit the trim range missed at ff_hot. The half-span was 8.47 mV at tt, 9.74 mV at ss_cold and 7.74 mV at ff_hot, with an LSB of 0.273, 0.314 and 0.250 mV (trim_range, schematic).

Two things moved the LSB. The sink nodes no longer share the reset release kick, which had added a code-proportional step worth about a third of an LSB at ff_hot and little at ss_cold. The sinks also run at about the replica's drain voltage instead of 1.16 V, which lowers the unit current by 2.5%. The reference was balanced against that kick, so the LSB now rises from ff_hot to ss_cold by 26%.

The sinks are now L 18.6 um against the replica's 20 um, which raises every unit by 7.5%. The half-span is 9.09 mV at tt, 10.57 mV at ss_cold and 8.32 mV at ff_hot, with an LSB of 0.293, 0.341 and 0.268 mV (trim_range, schematic). The margin at ff_hot is 4%. A smaller PTAT sink in the DAC reference would take the LSB at ss_cold back towards the one at ff_hot, and the sink length back to the replica's.
