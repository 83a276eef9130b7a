Design review
=============

The plan was reviewed before design work began, by reviewers who had no part in it and saw only the
specification and the plan. They worked cases by hand and ran no simulation. A second review of the plan
added five cases later. The tables keep each failing case, its severity, what was done about it and the
test or run that now covers it. A case marked open is on the pending list in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1. The antiphase branch was short of the common-gate branch, so the input stage's outputs were
       1.6 to 1.8 dB apart at setting 3 with no mismatch at all.
     - Serious
     - The antiphase device MN1B is no longer a mirror. The regulation pair now senses IN and the
       antiphase source F, so MN1A and MN1B are driven from each other's source through the pair, and
       MN1B is sized for the pair's gain. MF holds F for the antiphase current.
     - ``balance`` bench, 20 mismatch samples at setting 3, and the per-corner ``ac`` rows.
   * - R2. The noise budget missed its largest terms and exceeded 250 nA at ff_hot.
     - Serious
     - Closed by the reworked input stage of F1 below. The noise row is met at every corner on the
       extracted stage, 228 nA at worst (ss_hot, CI run of 6027279).
     - ``noise`` bench at every corner, with each device's share in its run folder.
   * - R3. The mean photocurrent unbalanced the input pair and cost up to 1.1 dB at setting 0.
     - Serious
     - A DC servo senses the receiver's outputs and returns the mean into IN through an NMOS current
       mirrored into a PMOS source.
     - ``compress`` bench with each tone on its own mean, every corner. ``dc_loop`` margin in
       ``stability``, dark and with 0.25 mA of mean current.
   * - R4. The regulation amplifier had no DC operating point with an NMOS pair on IN.
     - Serious
     - A PMOS pair on IN, DC coupled to MN1A's gate through an rppd load over a diode replica of MN1A.
       No coupling capacitor in the loop. The pair's saturation margin, once below 50 mV, is 62.6 mV
       or more since F1 (CI run of 6027279).
     - ``op`` bench (saturation margins), ``regulation`` margin in ``stability`` from 10 kHz.
   * - R5. The output common mode fell below its range at ss_cold, with the sinks in triode.
     - Serious
     - Followers at a longer L, VCMREF from an rppd replica of the gain stage's load.
     - ``op`` bench (output common mode and sink margins at every corner).
   * - R6. Binary gain pins glitched through the extremes, and floating pins left the switches at mid-rail.
     - Minor
     - Gray code and weak pull-downs. Each pin reaches each gate by one path only.
     - ``receive`` bench, including a jump from 3 to 1 with the pins 0.5 ns apart. ``decoder`` bench
       with a floating pin and a pin held at VDD/2.
   * - R7. The IN range contradicted the sink rule.
     - Minor
     - IN is set by the replica load of the pair and sits near 0.33 V.
     - ``op`` bench prints IN at every corner.
   * - R8. The input pole left out the photodiode's series resistance.
     - Minor
     - The bench photodiode carries its 50 Ohm, and the stretch row runs it at 2.5 pF.
     - ``ac_cpd2p5`` bench. The model's pole is open with the model.
   * - R9. A -3 dB search from low frequency would stop on the low-frequency shelf.
     - Minor
     - AC sweeps start at 100 kHz and the search runs upward from 100 MHz.
     - ``ac`` and ``ac_cpd2p5`` benches.
   * - R10. CI time was close to 30 minutes.
     - Minor
     - Benches run in parallel and transients start from an operating point that holds the mean.
     - CI time in the README.
   * - R11. The decoder has no clock, so the flow has nothing to time.
     - Minor
     - Open until the decoder's RTL and flow are built. Its SDC will use a virtual clock with input
       and output delays.
     - ``flow`` rows, pending.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1. The mirror ratio needed for balance (N near 6.7) contradicted the current, headroom and noise
       budgets.
     - Serious
     - Fixed by the topology change of R1. No mirror ratio is left. MN1A and MN1B carry 0.36 mA each at
       tt. The noise part closed with R2.
     - ``balance``, ``power`` and ``noise`` benches.
   * - 2. The cross-coupled input pair was missing. MP2B saw an AC ground and MN1B was only a common
       source.
     - Serious
     - Fixed. MP2B now senses F, the source of MN1B, so each input device is driven at its gate through
       the pair by the other device's source node and works as common gate at its own source.
     - ``op`` bench prints the signal on MN1B's gate and source at 100 MHz.
   * - 3. The DC servo could latch the stage off at power-up.
     - Serious
     - The servo senses the receiver's outputs, so a stage turned off by a high IN shows no error, and
       the servo falls back to mid-range. The receiver comes up from 0 V at every corner with the servo
       filter at 0 V and near 1.2 V.
     - ``powerup`` bench and its two goals (offset after power-up, settling time).
   * - 4. A source-only servo could not balance MN1A and MN1B.
     - Serious
     - Already handled. The IN sink carries MN1B's current plus a standing servo current of 8 to 22 uA.
     - Goal on the ``op`` bench's servo current at every corner.
   * - 5. The servo's stability sweep started above its crossing and omitted its worst state.
     - Serious
     - Fixed. The servo loop is swept from 1 Hz at every setting, dark and with a 0.25 mA mean, and a
       sweep with no crossing fails.
     - ``stability`` bench (``dc_loop`` figures).

Review of the first cut
-----------------------

The first cut was read by one reviewer who had no part in it, and a noise study of its input stage ran
scratch variants. The reworked input stage was then read again by a reviewer who had no part in it,
given the specification, the design notes and the netlists. That reviewer worked cases through the
schematic at the five corners and two crossings with single benches and scratch decks, before the stage
was drawn. Its cases are numbered C1 to C7 below. The servo it read was the first cut's, which was
replaced at the same time, so C1 and C2 were checked again on the new servo.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1. The input stage's topology could not meet the noise row (367 nA at tt, 424 nA at ff_hot).
       Nearly every term scaled with MN1A's transconductance, and the booster's gain was 1.2 to 2 with
       its pair in triode.
     - Serious
     - The booster is a PMOS pair on a mirror load, with a level-shift follower to MN1A's gate and its
       second gate on a filtered reference. Its gain is 10.7 to 13.0 over corners, so MN1A runs at
       0.83 mS with the same input impedance. MN1B's gate sits on a replica bias. Attempts 4 to 6 are
       in the design notes.
     - ``noise`` at every corner on the extracted stage. ``op`` rows ``booster_gain`` and
       ``pair_margin`` at every corner.
   * - F2. Stepping into setting 0 with light present blinded the receiver for 2 to 3 us, because the
       servo's setting-0 boost was a sixfold copy of its output.
     - Serious
     - The servo has no switched boost. The input stage switches its own setting-0 currents in pairs
       (an IN sink with three copies of MN1A, three copies of MN1B with an F sink), so GA and F keep
       their levels across the step.
     - ``gain_step`` bench and its rows ``gain_step_settle`` and ``gain_step_offset``, every corner.
   * - F3. Balance missed 1 dB at ff_hot with no mismatch (1.32 dB).
     - Serious
     - The booster is saturated at every corner, and MF was widened to centre the balance over
       temperature, since MN1A and MN1B run at different inversion levels.
     - ``balance_corners`` rows at every corner.
   * - F4. The source-only servo ran out of range under mismatch at ss_cold.
     - Serious
     - The servo drives both ways: a fine source carries the dark current, a coarse source the mean
       photocurrent and a sink takes current out of IN where mismatch asks for it.
     - ``servo_reserve`` row, 20 mismatch samples at ss_cold.
   * - F5. The servo amplifier had almost no gain at ff_hot and left up to 30 mV of offset.
     - Serious
     - The amplifier's mirror is cascoded on its output side and its filter node is held near a
       reference that tracks the mirror, so every servo device stays saturated.
     - ``powerup_offset_mismatch`` row, 20 samples at ff_hot and ss_cold.
   * - Minor: the decoder and gain block benches were not run by CI.
     - Minor
     - Rows on their figures: edges, delay, glitch count, gain, bandwidths, output common mode and
       sink margin.
     - ``decoder`` and ``gain_block`` rows, every corner.
   * - Minor: the source-side loop check only printed when it reached unity.
     - Minor
     - It failed the bench at first. The rework then put MP2B's gate on a filtered reference, so that
       loop no longer exists and its check was removed with it.
     - ``stability`` bench.
   * - Minor: power-up, power and AC sweep benches kept a failed measurement's old value.
     - Minor
     - Each measurement is checked and a failure stops the bench with no figure.
     - The benches themselves.
   * - Minor: power was measured in the dark only.
     - Minor
     - The power bench also prints the power with 0.25 and 0.5 mA of mean photocurrent. The row stays
       idle power at tt, as the specification gives it.
     - ``power`` bench.
   * - Minor: three bias outputs were unused.
     - Minor
     - Removed. The start-up bench still loads each output with a diode rather than its real stage.
     - ``startup`` bench.
   * - C1. Stepping between settings 0 and 1 with 0.25 mA of light turned MN1A off.
     - Serious
     - Fixed with F2 above. A residual offset is left by the servo's finite gain at setting 0, see the
       pending list.
     - ``gain_step`` rows.
   * - C2. The first cut's servo ran out near 0.37 mA of DC light at ss_hot.
     - Serious
     - The new servo's coarse source carries the mean photocurrent. No row uses a mean above 0.25 mA,
       and the servo's range above that has not been run on the new servo.
     - ``compress`` and ``gain_step`` benches at 0.25 mA, every corner.
   * - C3. Balance over 20 mismatch samples reached 1.46 dB at ss_cold, where the locked rows do not
       look, because the servo turns the gain stage's offset into an MN1A current error.
     - Serious
     - A project row now draws the 20 samples at ss_cold. See the pending list for its figure.
     - ``balance_cold_mismatch`` row.
   * - C4. At setting 0 the level-shift source XMPFS left saturation at ss_hot (-19 mV).
     - Serious
     - The setting-0 copies of MN1A keep MN1A's density, so GA no longer rises at setting 0. A scratch
       copy of the op bench at setting 0 and ss_hot gives the source 66 mV and the tail 57 mV.
     - Not covered by a row. The op bench's rows run at setting 3.
   * - C5. The noise expression left out the servo's output device, which grows with light.
     - Minor
     - The servo's share in the dark is in the design notes, and the datasheet gives the noise as a
       dark figure.
     - ``noise`` bench shares.
   * - C6. The regulation loop was checked only in the dark, and its margin falls with light.
     - Minor
     - The stability bench also breaks the regulation loop with 0.25 mA of mean photocurrent at every
       setting.
     - ``regulation_stability`` row.
   * - C7. The mean photocurrent shifts balance by up to 0.5 dB.
     - Minor
     - No change. It is within the balance rows' margin at 0.25 mA.
     - Not covered by a row.

Review of the corners and the drawn input stage
-----------------------------------------------

The receiver with its input stage drawn and extracted (commit 408bbfe) was read by one reviewer who had
no part in it, who confirmed each case with scratch decks on the extracted stage, one bench at one
corner at a time. A separate study ran scratch transients of an automatic gain loop on the schematic.
Each case below now has a row at every corner. Where the row is still missed it stands on the pending
list with its figure, and the table says so.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1. Noise at setting 3 rose to 365 nA at tt with 40 uA of mean photocurrent and to 471 nA at
       ss_hot with 100 uA, because the servo's references reached IN through an unfiltered coarse
       mirror.
     - Serious
     - Every reference that sets the servo's current in light is filtered inside the servo, the coarse
       source is a long device with a filtered gate, and an overflow source takes the mean beyond
       0.25 mA. The lit low corner at setting 3 is still above its limit and stays open.
     - ``noise_lit`` row (100 uA of mean, every corner) and the datasheet's curve of noise against the
       mean; ``ac_lit`` and ``stability`` rows.
   * - G2. The output offset after a step to or from setting 0 was a static current gap: XRIN0's
       current follows V(IN)/R while the copies follow MN1A's density.
     - Serious
     - XRIN0 is replaced by a sink mirrored from the pair reference and switched at setting 0, and the
       peaking control's plates are held at every setting. The gap in light and the offset after a step
       remain open, set mostly by the servo's own offset in light and by the booster's gain-cut
       resistors.
     - ``servo_step_gap``, ``gain_step_offset`` and ``gain_step_settle`` rows, every corner.
   * - G3. Each setting's input range was set by the input devices' bias, and no row watched it.
     - Serious
     - Rows now give each setting's 1 dB input point, and setting 0 passes 0.5 mA pp data. Setting 1
       misses its range at every corner and stays open.
     - ``in_1db_g0`` to ``in_1db_g3`` and ``eye_g0_full`` rows, every corner.
   * - G4. The servo, not a gain loop, sets how fast the receiver settles after the light changes.
     - Serious
     - No change to the receiver. It is a rule for the gain loop, whose rows come with that loop.
     - Not covered by a row yet.
   * - G5. The differential output carried 2.5 times the supply's ripple.
     - Serious
     - VREF's filter returns to VSS, the servo's coarse and overflow sources sit in a well held quiet
       against VSS, and the regulation pair's bulks sit on its tail node in a well of their own. The
       rejection rose from -8.9 to about 20 dB up to 100 MHz and from -18.4 to about 0 dB in the band,
       and both rows stay open at some corners.
     - ``psrr_g3`` and ``psrr_g3_band`` rows, every corner.
   * - Minor: a deck that started at setting 0 at ss_cold on the extracted stage found no operating
       point.
     - Minor
     - The reworked stage converges at every setting, dark and lit, at the five corners.
     - ``op_settings`` bench, whose operating points start at each setting and fail when one is not
       found; a test starts the example deck at each setting at tt and ss_cold.
   * - Minor: the gain stage's PMOS sources had 30 to 36 mV of margin at ss_cold, and its tail fell to
       96 mV at setting 0.
     - Minor
     - The common-mode replica is longer, so the sources keep 55 mV. The tail at setting 0 stays open:
       a switched load that lifted it was tried and taken out.
     - ``gain_source_margin`` and ``gain_tail_margin`` rows, every setting, dark and lit.
   * - Minor: the peaking control's capacitor plates floated at settings 0 to 2.
     - Minor
     - Each plate is held to its source node by a small switch on SW1.
     - ``gain_step`` rows.
   * - Minor: documents disagreed with the runs, there was no licence, and the input stage's main
       devices had no reasons beside them.
     - Minor
     - Fixed. The results are written from one run by their generator, which counts only the worst
       corner's samples. The licence is Apache-2.0.
     - ``tests/test_results.py``.
   * - Found later: outputs in phase at setting 0, 1.9 dB apart at setting 1, unseen by any row.
     - Serious
     - A split termination on segment 2 meets setting 1. Setting 0 stays open: restoring its
       antiphase current broke compression.
     - ``balance_settings`` rows, every corner.
