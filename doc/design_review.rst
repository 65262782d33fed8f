Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported faults they could
show. A second reading of the plan added two cases (S1, S2). The table keeps
each failing case, its severity, what was done, and the test or run that
covers it. Figures are from the schematic, in the sign-off run that the README
names.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and where it stands
   * - R1
     - With abutting windows the transconductor output node carries the early
       voltage into the late window. A plain mirror-load OTA (gain 20 to 40)
       then leaves 0.5 to 2 mV of supply-dependent offset.
     - fatal
     - NMOS cascodes on the pair and a wide-swing cascoded mirror, a 100 ps
       dump gap that returns O to VRST. The mirror is sized for speed, with a
       gain of about 220. The window switches lag their pins by four gates,
       and a fixed two-unit late sink centres the trim range.
     - ``integrator`` bench: zero-input difference at code 32 at every corner
       and at 1.7 and 1.9 V (row zero_input_offset at tt, row
       zero_input_offset_supply printed), early against late gain (row
       window_gain_match, open at tt and ff_hot, see signoff/pending);
       ``decode_typical``. Trimming at 1.8 V and re-measuring at 1.7 and
       1.9 V was not run.
   * - R2
     - Mid-rail switches built from standard devices do not conduct at
       ss_cold.
     - fatal
     - Analog levels at 1.2 V, every switch a TG of LVT devices.
     - ``switch_ron`` at ss_cold (row switch_on_resistance, 846 ohm);
       ``one_pulse`` at ss_cold (row bit0_share); ``decode_trimmed`` at
       ss_cold. The VDET path settles with 75 ps against the 30 ps budget
       (row detector_path_settling, open).
   * - R3
     - Trimming in test mode and decoding in normal mode leaves the
       difference of the two paths untrimmed.
     - serious
     - The mux changes over behind the window delay, connecting the new
       source before it disconnects the old one, 5 pF of MIM on VTEST, the
       after-trim offset is the larger of the two modes, and the search
       weighs the mode difference when it picks between two codes.
     - Normal-mode bisection in ``trim`` on the 6 seeds and in
       ``decode_trimmed`` at every corner; ``integrator`` prints the
       test-mode against normal-mode difference at every corner (row
       mode_difference: 0.008 mV at tt, 0.044 mV at ss_cold, 0.021 mV at
       ff_hot) and the test-path gain (0.71 at tt, 0.60 at ss_cold). With
       mismatch the difference moves by up to about 0.4 mV, so two of the six
       seeds miss the after-trim row.
   * - R4
     - A start-up bench that compares the bias with its own late value passes
       a start-up that never fires.
     - serious
     - Settling is judged against the live operating point of the tail and of
       the code-63 DAC current; the start-up current at 10 us is printed; the
       DAC reference is a replica of the unit.
     - ``startup`` at every corner (row bias_startup); the planted fault
       ``startup_open`` fails it. The 10 ns and 1 ms ramps were not run.
   * - R5
     - The trim search and CI run over their CPU budget.
     - serious
     - One device per DAC bit, 10-frame steps that start inside RST, 26
       planned steps, one ngspice process a search, reltol 3e-5 with a 100 ps
       step limit.
     - doc/cpu_time.md records a search step and a decode_trimmed run at
       ss_cold: about 18 s a step, so a search takes about 8 minutes against
       the 6-minute budget. ``.ci/run`` prints its wall time.
   * - R6
     - The DAC's mid-scale step error and the window for the trim LSB were
       misbudgeted.
     - serious
     - DAC current steered to VRST during RST; the DAC unit is set so that
       the LSB is near 0.3 mV in tester units at tt. The units match to about
       1.3%, not 0.5%, because the start-up limit capped the gate line.
     - ``trim_range`` at every corner prints the LSB and the 31 to 32 step;
       ``trimdac_steps`` over the 6 seeds prints the 15 to 16, 31 to 32 and
       47 to 48 steps (row dac_mid_step); ``trim`` prints each seed's
       residual.
   * - S1
     - The seed of a block bench does not give the same mismatch draw as the
       same seed in the slice, because ngspice draws in the order in which
       devices are expanded.
     - serious
     - The model's seeded block measurements will run inside the full slice
       netlist with its device order unchanged, adding only sources and
       probes, and no model parameter will come from the slice's trip point.
     - Not built yet. The model and its rule stand in signoff/pending.
   * - S2
     - With standard PMOS the mirror's diode-side node sits at
       VDD - abs(Vgs), 0.55 to 0.76 V at ss_cold, which starves the NMOS
       cascode above a pair drain at 0.75 V.
     - fatal
     - LVT PMOS for the mirror and its cascodes, and the mirror input node
       added to the headroom budget.
     - ``ota_dc`` prints the headroom of the mirror input node at every
       corner (row mirror_headroom, 0.30 V or more).
