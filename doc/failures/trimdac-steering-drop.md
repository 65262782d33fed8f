# Systematic DNL from the trim DAC steering switches

Every bit first had a minimum-size LVT steering switch. Bit 5 carries 32 units through its switch, so its sink drain sat lower than the small bits' drains, and the step from code 31 to 32 was 0.924 LSB with no mismatch (trimdac_steps, tt, schematic). We made each steering switch mult = m = 2^b copies of the unit switch, so every unit sees the same drop. The three major steps are now 1.000 LSB with no mismatch at all three corners.
