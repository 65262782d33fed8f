# OTA pair drains too close to the pair source

The first cut set the NMOS cascode gate with a replica diode of W 0.5 um and L 0.5 um on the tail node. At tt this left the pair with 0.10 V across it, so the pair ran at the edge of saturation with an output resistance near 20 kohm, and the OTA gain (ota_dc, tt, schematic) was 45. We lengthened the replica diode to L 2 um at W 0.42 um. Its higher Vgs now holds the pair drains about 0.18 V above the tail node at tt, and the pair's saturation margin is 0.13 V at tt and 0.10 V at ss_cold.
