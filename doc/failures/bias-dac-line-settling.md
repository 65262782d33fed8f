# DAC gate line too slow for a 0.5% unit

A unit of W 4 um, L 20 um gives about 0.8% current matching, but the 96 replica units and the 63 DAC units then put about 60 pF on the DAC gate line. The 5 uA replica charges it too slowly, and settle_us was 3.1 to 4.0 (startup, three corners, schematic). A unit of W 2 um reached 1.5 to 1.95 us, too close to the 2 us limit. We use W 1.5 um, L 20 um and let the start-up node also precharge the line through a follower (M20). settle_us is now 1.16 to 1.51. The unit's expected sigma is about 1.3% rather than 0.5%, which leaves the 0.5% matching target unmet. A faster gate line needs a driven mirror (a feedback loop with its own stability bench) and is not in this cut.
