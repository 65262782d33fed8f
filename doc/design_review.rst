Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported faults they could
show. A second reading of the plan added two cases (S1, S2). The table keeps
each failing case, its severity, what was done, and the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With abutting windows the transconductor output node carries the early
       voltage into the late window. A plain mirror-load OTA (gain 20 to 40)
       then leaves 0.5 to 2 mV of supply-dependent offset.
     - fatal
     - NMOS cascodes on the pair and a wide-swing cascoded mirror (gain 500 or
       more, 20 fF or less on o). A 100 ps dump gap returns o to VRST between
       the windows.
     - ``zero_input`` bench at every corner and at 1.7 and 1.9 V; early-only
       against late-only gain in the same bench; ``decode_typical``.
   * - R2
     - Mid-rail switches built from standard devices do not conduct at
       ss_cold, so the VDET path and the windows become megohm switches.
     - fatal
     - Analog levels at 1.2 V and every switch a TG of LVT devices, each
       1 kohm or less at ss_cold.
     - ``switch_ron`` at ss_cold; ``one_pulse`` share of a bit-0 pulse on
       C_E at ss_cold; ``decode_trimmed`` at ss_cold.
   * - R3
     - Trimming in test mode and decoding in normal mode leaves the difference
       of the two paths untrimmed.
     - serious
     - The mux changes over only in the dump gap and at the rise of RST, 5 pF
       of MIM on VTEST, and the after-trim offset is the larger of the
       test-mode and normal-mode magnitudes.
     - Normal-mode bisection in ``trim``; ``mode_difference`` at every
       corner.
   * - R4
     - A start-up bench that compares the bias with its own late value passes
       a start-up that never fires.
     - serious
     - Settling is judged against the live-state operating point of the tail
       and of the code-63 DAC current; the start-up current at 10 us is
       printed; the DAC reference is a 5 uA replica of the unit.
     - ``startup`` at every corner; the planted fault ``startup_open``.
   * - R5
     - The trim search and CI run over their CPU budget.
     - serious
     - One device per DAC bit, 10-frame steps that start inside RST,
       26 steps a search, one ngspice process a search.
     - Search timing at ss_cold in doc/cpu_time.md; CI prints its wall time.
   * - R6
     - The DAC's mid-scale step error and the window for the trim LSB were
       misbudgeted.
     - serious
     - Units matched to 0.5%, LSB aimed at 0.28 mV in tester units, DAC
       current steered to VRST during RST.
     - ``trim_range`` at every corner (LSB and 31 to 32 step);
       ``trimdac_steps`` over the 6 seeds; the residual of each seed in
       ``trim``.
   * - S1
     - The seed of a block bench does not give the same mismatch draw as the
       same seed in the slice, because ngspice draws in the order in which
       devices are expanded.
     - serious
     - The model's seeded block measurements will run inside the full slice
       netlist with its device order unchanged, adding only sources and
       probes, and no model parameter is taken from the slice's trip point.
     - Not built yet. The model stands in signoff/pending with this rule.
   * - S2
     - With standard PMOS the mirror's diode-side node sits at
       VDD - abs(Vgs), 0.55 to 0.76 V at ss_cold, which starves the NMOS
       cascode above a pair drain at 0.75 V.
     - fatal
     - LVT PMOS for the mirror and its cascodes, and the mirror input node
       added to the headroom budget at ss_cold and ff_hot.
     - ``ota_dc`` headroom margins at ss_cold and ff_hot.
