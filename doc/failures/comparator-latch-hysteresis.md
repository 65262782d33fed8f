# comparator: SR latch loaded the StrongARM outputs unequally

The first cut drove a NAND SR latch straight from the StrongARM output nodes. A -1.5 mV input then gave the wrong decision after a positive one, because the latch input device on the side that had last won sits in strong inversion and adds about 1 fF more to that output node than the other side sees. This acted as a hysteresis of more than 1.6 mV.

We put an inverter on each StrongARM output and built the latch from NOR gates driven by those inverters. Both inverters start each strobe from the same precharged state, so their load is equal. comparator_delay now prints sign_ok = 1 at typical, ss_cold and ff_hot (schematic).
