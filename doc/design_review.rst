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
       and a fixed sink, one unit on the early side on the drawn core,
       centres the trim range.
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
     - The mux changes over between the windows, connecting the new source
       before it disconnects the old one, with 5 pF of MIM on VTEST. The
       offset after trim is the normal-mode trip at the code that the
       test-mode trips choose, as production keeps it.
     - ``trim`` bisects that normal-mode trip on eight seeds (rows
       offset_after_trim and offset_after_trim_seeds) and ``decode_trimmed``
       decodes in normal mode at every corner; ``integrator`` prints the
       mode difference at every corner (row mode_difference, open at
       ff_hot) and ``test_path`` the test-path gain.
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
     - The model's seeded block measurements run inside the full slice
       netlist with its device order unchanged, adding only current sources
       after every device and probes, and no model parameter comes from the
       slice's trip point (model/params.tcl).
     - model_agreement on three seeds at tt (bench model), and the test
       injected-1.1 of tests/model.test, which checks that the sources follow
       every device of the slice.
   * - S2
     - With standard PMOS the mirror's diode-side node sits at
       VDD - abs(Vgs), 0.55 to 0.76 V at ss_cold, which starves the NMOS
       cascode above a pair drain at 0.75 V.
     - fatal
     - LVT PMOS for the mirror and its cascodes, and the mirror input node
       added to the headroom budget.
     - ``ota_dc`` prints the headroom of the mirror input node at every
       corner (row mirror_headroom, 0.30 V or more).

Review of the first circuit
---------------------------

The landed schematic was read device by device and its benches re-run. Four
findings (V1 to V4) and three further items came out of it. Figures are from
the schematic, in the bench named beside them.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and where it stands
   * - V1
     - Charge mismatch of 4 um LVT test and replica switches spread the
       test-mode difference over -0.31 to +0.15 mV (eight seeds, extracted
       core).
     - serious
     - Standard-Vt 12 um switches, wells on VREP: sigma 0.04 mV over 24
       seeds.
     - ``test_path``, ``trim``
   * - V2
     - The windows open from different states of O, and the zero-input
       difference at code 32 moved from 0.09 mV at 1.8 V to 0.71 mV at
       1.9 V at tt and sat near 1.2 mV at ff_hot.
     - serious
     - The cause was the trim DAC, not O alone: its steering switches sat
       between switch and cascode with their gates at VDD, and their sink
       nodes followed the late integrator by an amount set by VDD. The
       steering gates now swing to VRST, so each switch is a cascode, the
       pass devices are 4 um, and a three-unit fixed sink on the early side
       centres the range (one unit since the core was drawn). The late window's opening pull-down is 0.60 um so
       both windows are equally long. Integrator dummies and a dummy edge
       before the early window were tried and dropped (doc/failures).
     - ``window_edges`` prints O at both openings and the window lengths;
       ``integrator`` at every corner and at 1.7 and 1.9 V (rows
       zero_input_offset and zero_input_offset_supply_tt, 0.2 mV at tt);
       ``trim_drift`` trims at typical and re-measures at 1.7 and 1.9 V and
       at -40 and 85 C (row offset_drift).
   * - V3
     - The transconductor's mirror is the slow half: 78% of a step's charge
       in the first ns, window_gain_match 4.4% at tt and 6.8% at ff_hot.
     - serious
     - The window gain match came from the trim DAC and the window lengths
       (see V2) and is now met at every corner. The mirror itself is
       unchanged after three sizing attempts (doc/failures), because an LVT
       PMOS at its minimum length of 0.35 um has a transit time near 0.1 ns
       at any width. At ff_hot the input-side cascode is in triode because
       VPC sits 0.84 V below VDD.
     - ``ota_dc`` prints the first-ns share and the cascode margins (row
       mirror_headroom); ``integrator`` (row window_gain_match).
   * - V4
     - The trim range was met only in tester units; with the level on VDET
       the half-span was 6.3 mV at ss_cold and the LSB spread 1.9 times over
       the corners.
     - serious
     - The DAC reference is now a Vgs/R current with a PTAT current fed into
       its mirror diode, and the replica is made of the DAC's own sink, so
       the unit current follows the pair's gm over the corners (spread 3%).
       The cascoded steering removed a kick that scaled with the code.
     - ``trim_range`` refers every input-referred figure to a level on VDET
       and prints the tester-unit range and LSB beside it (rows trim_range,
       trim_lsb, trim_range_tester).
   * - Noise
     - The comparator term was a formula whose phase length was taken from
       the STROBE pin and so included the strobe delay.
     - minor
     - The comparator term comes from .noise: the tail and pair are held
       halfway through the first phase and their differential drain current
       noise is weighted by that phase. The pair grew from 4 to 8 um; 16 and
       32 um lowered the estimate further but left DOUT unswitched at
       ss_cold (doc/failures).
     - ``noise`` (stretch row, open).
   * - CPU
     - A trim search takes more than the 6-minute budget of one core.
     - serious
     - Not met. The settling frame of each step was kept because the first
       frames after a reset differ from the steady decision near the trip
       (doc/failures). The search was not timed on an extracted core, which
       is not drawn yet.
     - ``trim`` prints the steps and CPU time of every search;
       search_cpu in signoff/pending.
   * - Ramps
     - Start-up after 10 ns and slow supply ramps, and the trim re-measured
       at the supply ends, were not run.
     - minor
     - ``make ramps`` runs the start-up bench at every corner after 10 ns
       and 100 us ramps and writes doc/ramps.md; ``trim_drift`` re-measures
       the trimmed offset at the supply and temperature ends.
     - doc/ramps.md; row offset_drift.

Review of the trim DAC change
-----------------------------

The cascoded steering of the trim DAC (V2) was a change of the DAC's
topology, so a fresh reviewer worked it through by hand before it landed.
Nothing was fatal.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and where it stands
   * - D1
     - The LSB spread over the corners was 1.27, leaving 4% of range at
       ff_hot, and the L 1 um Vgs/R mirror moved the unit current by about
       5% with mismatch.
     - serious
     - The PTAT current now goes into the Vgs/R mirror diode instead of
       being sunk from VDAC, and the mirror is L 4 um. The spread over the
       corners is 3% and the unit current spreads by 2.1% over seeds. The LSB
       still spreads by 4.6% over seeds, through the beta multiplier's own
       mirror and the tail, and one seed of ten has a half-span of 7.97 mV.
     - ``trim_range`` at every corner (row trim_range) and on six seeds
       (row trim_range_seeds, printed); doc/failures/bias-lsb-mismatch.md.
   * - D2
     - At an LSB of 0.293 mV at tt the offset-after-trim residual reaches
       0.2 mV at a DNL of 2 sigma on the 31 to 32 step.
     - serious
     - The LSB at tt is 0.274 mV, and the sinks are back at the replica's
       length, the ratio set by the replica's unit count. The units match
       to about 2.6%, not 0.5%, so a 1.35 LSB step on one seed can still
       leave 0.205 mV.
     - ``trimdac_steps`` on six seeds (row dac_mid_step);
       ``trim`` (row offset_after_trim, open).
   * - D3
     - The search's fixed 0.3 mV bracket is narrower than the 0.55 mV tester
       LSB at ss_cold, which costs a bracket move on about one part in five.
     - minor
     - The SAR code's and its neighbour's brackets reach the largest LSB of
       the corners.
     - tcltest search-1.9 (a 0.55 mV stand-in needs no move).
   * - D4
     - The code-63 current needs VRST, and the start-up bench held VRST at
       1.2 V from the start.
     - minor
     - VRST follows the supply ramp, and once lags it by 1 us.
     - ``startup`` (rows bias_startup and startup_vrst_late).

Review of the drawn core
------------------------

With the core drawn and extracted (capacitance only), every bench of the slice
was run again on it and the extracted netlist was read net by net. Figures
marked extracted come from ``signoff sim`` runs on the extracted core during
that work, or from the sign-off run that the README names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Case
     - Finding
     - Severity
     - Fix
     - Covered by, and where it stands
   * - L1
     - Clock columns and the reset gate lines coupled unequally to INTE and
       INTL: 13.2 mV of zero-input difference at tt (extracted).
     - fatal
     - VSS shields around the integrator columns and between clock columns,
       integrators in a band of VRST shields in the window switch cell, both
       capacitor pins on the left.
     - ``integrator``, row zero_input_offset; doc/failures
       layout-core-channel-coupling.md and winsw-layout-tracks.md.
   * - L2
     - The comparator's latch nodes carried 16.5 and 18.4 fF, and DOUT stuck
       at 1 at ss_cold.
     - fatal
     - Comparator drawn as two mirror images about its input quad.
     - ``decision`` and ``decode_typical``; doc/failures
       layout-comparator-latch-balance.md.
   * - L3
     - The window gates lag their pins by 0.5 to 0.7 ns on the extracted
       core, so the comparator evaluated during the late window's closing
       step at tt (14 decode errors at code 32).
     - fatal
     - Two strobe delay stages of the comparator at L 0.45 um. Leaving two
       window delay inverters out was reviewed and not landed (below).
     - ``decode_typical`` at tt, ``decision`` at ss_cold; window lag through
       make inner-probes; doc/failures core-extracted-window-timing.md.
   * - L4
     - The untrimmed difference at ss_cold moves by 1.1 mV at the
       integrators between -40 and 85 C, more than a 1 mV pulse gives there.
     - serious
     - The decision is timed on a part trimmed where it runs, as the tester
       trims every part; the fixed sink is one unit on the early side.
     - ``decision`` (tester/trim.tcl -decision) at ss_cold, -40 and 85 C;
       doc/failures decision-untrimmed-temperature.md.
   * - L5
     - O carries 34 fF of wiring against the plan's 20 fF in all, and each
       integrator about 60 fF (extracted netlist of commit 997191e), so the
       integrator gain falls from 2.8 to 1.87 at tt (clean-clone run on
       997191e).
     - serious
     - Transconductor upside down beside the switches; no further change.
     - ``integrator`` gains, ``noise`` (stretch), signoff/pending.
   * - L6
     - signoff maps inner-net probes onto the extracted core only where a
       deck instantiates the core, not through whaslice.
     - tool
     - make inner-probes runs window_edges and testmux_timing with the flat
       names.
     - signoff/pending rows starting with 'tool:'.
   * - L7
     - VREP's and VRST's loading was not given; through 100 ohm without
       2 pF the trimmed part misses offset after trim (tt) and decision
       time (ss_cold).
     - serious
     - Pin table and results name the fixture's loading.
     - Documents; no bench runs it.

Changes reviewed and rejected
-----------------------------

A feed-forward capacitor of about 100 fF from INP to O in the transconductor
was proposed to complete the mirror's lagging half at high frequency. A fresh
reviewer found it fatal before any design work was kept:

.. list-table::
   :header-rows: 1
   :widths: 5 45 10 40

   * - Case
     - Failing case
     - Severity
     - Consequence
   * - F1
     - The capacitor puts 133 fF on O, so charge that reaches an integrator
       before its window keeps 0.61 of its value instead of 0.86, and the
       early and late DAC weights split by 1.9 to 2.5 codes.
     - fatal
     - zero_input_offset and decode_typical fail at code 32.
   * - F2
     - O, the capacitor and inp form a positive loop whose gain grows with
       the resistance behind inp, 0.14 in normal mode and about 0.6 in test
       mode, so a test-mode trim does not hold in normal mode.
     - fatal
     - offset_after_trim and mode_difference fail.
   * - F3
     - The capacitor adds a zero but leaves the mirror's pole and its slow
       tail in place, so the changeover residue's weight falls by only
       about a fifth.
     - serious
     - The six-seed mode difference stays near -0.08 to +0.27 mV.
   * - F4, F5
     - MIM capacitance moves against gm times the lag over the corners, and
       a capacitor sized for full cancellation takes the test-mode loop gain
       to about 1.
     - serious
     - No fixed capacitor tracks; stability would need its own bench.

Leaving two of the four window delay inverters out on the extracted core, to
bring the window gates closer to their pins, went to a fresh reviewer, who
simulated it on copies of the extracted core and found nothing fatal but
three serious cases, so it was not landed:

.. list-table::
   :header-rows: 1
   :widths: 5 45 10 40

   * - Case
     - Failing case
     - Severity
     - Consequence
   * - W1
     - The test mux's changeover to VREP would fall only 9 to 60 ps after
       the early window switch turns off, set by two independent delay
       chains, with no row guarding the order.
     - serious
     - mode_difference reached 0.075 mV at ff_hot with the wiring of the
       removed stages kept; the mux select would have to come from the
       window gate.
   * - W2
     - The late window would open 120 to 160 ps closer to the changeover,
       and the six-seed mode difference would grow to -0.110 to +0.295 mV.
     - serious
     - One seed would leave offset_after_trim above 0.2 mV.
   * - W3
     - The earlier late window takes more of the transconductor's slow
       tail: window gain match 5.5% at tt and 10.8% at ss_cold, bit-0 share
       92.8% at ss_cold.
     - serious
     - The two rows it was meant to help get worse.
   * - W4 to W6
     - The test-path gain falls to 0.55 at ss_cold; the proposal's own
       figures mixed corners; window_edges reads the late dump release from
       the wrong edge at ss_cold.
     - minor
     - window_edges now times the late dump release from the dump's turn-on
       in the gap (207 ps of overlap at ss_cold, make inner-probes).

