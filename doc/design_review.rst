Design review
=============

The plan was reviewed before design work by reading it against the specification, with
concrete failing cases worked by hand and a few operating-point runs on the kit. The
findings below were folded into the plan. Later cases found while building, and cases
from a second reading of the plan, follow in their own tables. Each entry names the
bench or run that covers it.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet_01v8 input pair at vmid needs about 1.04 V of Vsg at the planned bias, so its
       common source would sit above vdd and the OTA would not work at any corner.
     - serious
     - Pair and tail in pfet_01v8_lvt, bodies on the common source. No pfet_01v8 pair sits at
       vmid anywhere (the gain stage and comparator pairs are nfet_01v8).
     - ``ac`` prints the tail's source-drain voltage (``tail_vsd_mv``) at every corner.
       The planted fault ``regular_vt_pair`` swaps the pair back in the schematic and the
       layout script and fails the ``f_high`` row on the extracted core.
   * - R2
     - At one fixed vpr the pseudo-resistors change by several hundred times from tt to
       fast_hot, so a corner placed at tt lands far above 10 Hz at fast_hot.
     - serious
     - vpr is set at fast_hot (0.85 V, about 4 Hz there). ``ac`` sweeps from 1e-6 Hz and
       reports ``f_low_hz`` at every corner. The operating point needs gmin 1e-12 at
       slow_cold, so the low corner is taken at the lowest gmin whose operating point agrees
       with it, and the run says which.
     - ``f_low`` row at every corner; the ``note:`` lines of ``ac`` name the gmin used.
   * - R3
     - In reset the OTA drives C1 through the switch, and a long switch at slow_cold puts a
       pole near crossover, leaving 20 to 34 degrees of margin.
     - serious
     - Switch at L = 0.15 um with its n-well on the low-impedance side, nulling resistor in
       series with Cc (51 kOhm).
     - ``stab_preamp`` measures the recording and the reset loop at every corner with the
       20 kOhm sources, and the reset loop again with 5 kOhm (``pm_reset_5k_deg``).
   * - R4
     - The release charge of a 10 um switch is about 20 mV at pre per side before the sides
       cancel.
     - serious
     - Sides built from one sub-cell. The switches now fade out under a gate ramp, so the
       channel charge leaves while the islands are still joined to their references (W1,
       V1), and the dummies are gone.
     - ``trim_error`` row in the mismatch run at every corner, the mean of out - vmid over
       the 190 us after done.
   * - R5
     - With en raised at the supply ramp the first decision comes while the bias is still
       starting, and the search ends near code 0 or 63.
     - serious
     - en is raised 60 us after the supply ramp ends.
     - ``calibrate`` and ``record`` decks (``en_at``). ``make early-enable`` records the
       slow_cold run with en at the start of the ramp (B6).
   * - R6
     - pfet_01v8 1/f and pseudo-resistor noise take the total to 3.9 uVrms at 70 C.
     - serious
     - lvt input pair, its area and L1/L5 chosen on the gm/ID tables with the paper's
       equations 7 to 11, every line of the budget at its worst corner.
     - ``noise`` row at every corner.
   * - R7
     - A registered synchroniser puts the last decision on the ninth edge, 90 us after en.
     - moderate
     - The enable is synchronised on both clock edges and done follows the release, 85 to
       95 us after en depending on its phase.
     - ``cal_time`` row; ``tests/test_cal_sar_cosim.py`` and the ``logic`` bench check
       every edge of the timing table at several en phases.
   * - R8
     - Keeping a bit while out is above vmid ends 0 to +1 step from vmid.
     - moderate
     - DAC offset of half a step. This only centres the range. The residue still lies
       between 0 and +1 step, and the budget now carries a full step (see the design
       failures).
     - ``trim_error`` row; the ``logic`` bench checks the 0 to +1 step bound against the
       model's search at every corner.
   * - R9
     - A 100 kHz closed-loop corner at tt falls to about 79 kHz at slow_cold and leaves
       10.7 mV of a 128 mV step at the decision.
     - moderate
     - Closed-loop corner at least 150 kHz at slow_cold.
     - ``stab_gain`` prints the closed-loop corner; ``trim_error`` at slow_cold.

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Thermal noise frozen on the input islands when the reset switches open. Each island
       carries C1 + Cin, about 25 pF, so kT/C leaves about 13 uVrms on it, which the charge
       transfer onto C2 turns into about 31 mVrms at out for each side. ngspice devices are
       silent in transient, so the calibrate runs cannot show it.
     - serious
     - The switches fade out under a gate ramp, so the electrode island freezes while the
       feedback switch still conducts and its frozen charge reaches pre at a gain near 1
       (W1, V1). The sources' noise is in the calibrate deck, and the devices' share is
       calculated in the preamp note.
     - ``trim_error`` at every corner in the mismatch run, with the sources' noise;
       ``make release-seeds``.
   * - S2
     - A drawn reset gate line with 0.4 fF more coupling to one island than to the other
       leaves about 64 mV at out, and the calibrate bench runs on the schematic only.
     - serious
     - The core is drawn with the reset gate bus placed alike for both islands, which see
       1.218 fF (xn) and 1.150 fF (xp) of it in the extraction. Every bench of the main
       configuration, ``calibrate`` at all three corners included, runs on the extracted
       core with its coupling capacitances.
     - ``trim_error`` at every corner on the extracted core; the planted fault
       ``pre_strap_over_island``.

Findings on the first landing
-----------------------------

The landed channel was read as netlists and run again with the sources' thermal noise in
the calibrate deck, with a 48-sample mismatch run at fast_hot, and at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The sources' thermal noise, frozen at an abrupt release, moved the trimmed output by
       -32 to +80 mV over 16 seeds at tt (+1.5 mV without the noise), so a noiseless run
       passed where silicon would miss on a large share of its power-ups.
     - serious
     - The reset switches fade out under a gate ramp from a replica of the switch and are
       snapped off by done. The calibrate deck carries both sources' noise, band-limited by
       5 pF of pad and wiring capacitance on each input, and takes the error as the mean
       of out - vmid over the 190 us after done. On the extracted core at tt, 16 seeds
       gave a mean of -1.2 mV, a sigma of 8.9 mV, a worst of 16.0 mV and none over 50 mV
       with the slow release. With the switch gates snapped off at rstb they gave -135.5
       mV, 33.5 mV, 195.8 mV and 16 of 16, since the half-width electrode switch leaves
       its charge unbalanced when it opens at once.
     - ``trim_error`` at every corner in the mismatch run, with the sources' noise;
       ``make release-seeds``.
   * - W2
     - Over 48 noiseless mismatch samples at fast_hot the release stepped the electrode
       island, and the output after release was -13.4 mV on average with a sigma of
       7.7 mV and a worst of -31 mV, against the plan's 15 mV for the release.
     - serious
     - The slow release lets the channel charge leave toward the low-impedance side while
       the islands are still joined to their references. The 32-sample run at fast_hot,
       with the sources' noise, gave a mean of out - vmid of +15.3 mV with a sigma of 15.6 mV,
       a worst of +42.3 mV and none of 32 over 50 mV.
     - ``trim_error`` at fast_hot in the mismatch run; ``make mismatch``.
   * - W3
     - gmin of 1e-12 S on each junction at the islands puts about 4.5e-12 S across each
       C2, which alone gives a corner of about 3.5 Hz. The ``f_low`` row at tt and
       slow_cold (1.81 and 1.58 Hz) is therefore gmin's, and the time for a release error
       or an electrode artefact to decay was unknown at two corners.
     - moderate
     - No circuit change. The ``model`` bench drives both islands, ``pre``, ``vmid``,
       ``vpr`` and the inputs of one preamp, steps gmin down from 1e-12 to 1e-20 and takes
       the islands' own conductance once the last step moves it by under 2 %. On the
       extracted core the feedback island sees 22.2 fS, 3.2 fS and 3.4 pS at tt,
       slow_cold and fast_hot, a low corner of 0.016, 0.0020 and 2.75 Hz. A release error
       takes 38 s, 5 minutes and 0.22 s to fall from 50 mV to 1 mV at out, so whatever is
       frozen at done stays for the whole of a record at tt and slow_cold. The row stays
       the ``.ac`` result, and the datasheet gives both.
     - ``model`` bench (``f_low_model_hz``, ``release_decay_ms``) at every corner.

Review of the slow release
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With a slow ramp the feedback island also stores the OTA's own noise sampled at the
       freeze and tail-noise drift between the freezes, about 8.4 mVrms at out in all.
     - serious
     - The bias-filter bypasses open with ``run``, one inverter before the ramp starts.
       The switch's kT/C2 and the OTA's sampled noise are calculated in the preamp note
       and combined by root sum of squares: 6.5, 4.5 and 7.4 mVrms at out at tt,
       slow_cold and fast_hot. The switch freezes at 24 to 32 MOhm at tt and fast_hot,
       lower than the plan hoped, so the OTA term is the larger one. At fast_hot, added in squares to the 32-sample
       run's sigma, it gives 17.3 mV around a mean of +15.3 mV, and a normal fit puts about
       2 % of power-ups above 50 mV there.
     - ``calibrate`` with the sources' noise in the mismatch run; the calculation in the
       preamp note.
   * - V2
     - done marked only the start of the release, so the output was not yet valid when
       the row was timed.
     - serious
     - The search decides on both clock edges, which leaves 25 us for the release inside
       the 100 us, and done rises at its end. The gain stage settles within the half
       period, since its closed-loop corner is at least 174 kHz (``stab_gain``,
       slow_cold). ``cal_time`` is 89.0 us at every corner and 85 to 95 us over the
       phase of en.
     - ``cal_time`` in the mismatch run; ``tests/test_cal_sar_cosim.py``.
   * - V3
     - An enable toggled during a release left the switches partly on and the next search
       ran on an amplifying preamp.
     - serious
     - A pull-down on ``rst`` closes the switches whenever rstb falls. With en lowered
       11 us into the release at tt and raised 10 us later (extracted core, sources'
       noise), rstb fell 10 ns after en, the switch gate was below 0.1 V 10.5 ns later,
       and the second search ended on the same code (30) with the output 3.3 mV below
       vmid.
     - ``make en-toggle``; the ``logic`` bench lowers en four times during the release at
       every corner and checks the idle return and the next search.
   * - V4
     - The figure depended on the noise step, and a finer step costs run time.
     - serious
     - The sources' noise is band-limited by 5 pF of pad capacitance on each input (a
       1.6 MHz corner with 20 kOhm) and sampled every 50 ns. Halving the step with the same realization below 10 MHz moved
       the mean by -0.02 to +0.12 mV over four seeds (extracted core, tt), and reltol
       1e-4, abstol 1e-15, chgtol 1e-17 moved seed 3 by 0.01 mV on the schematic. On the
       extracted core those tolerances stop the run with a time step too small before the
       search. One extracted
       calibrate run takes about 3.5 minutes.
     - ``make noise-convergence``.
   * - V5
     - The reset loop's margin dips while the switch is partly on, near 1 MOhm.
     - moderate
     - The ramp runs at a nearly fixed share of one e-fold per R times C2, so it is fast
       at low resistance. At tt it takes the switch from 0.5 to 10 MOhm in the first
       8.7 us of the 25 us release. ``stab_preamp`` sweeps the switch gate over the
       ramp's values at every corner with 20 kOhm and 5 kOhm sources: the worst margins
       are 23.3 to 26.9 and 15.1 to 20.2 degrees (extracted core).
     - ``stab_preamp`` release sweep (``pm_release_deg``, ``pm_release_5k_deg``).

Cases found while building
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Sidewall leakage of the reset switch held the low corner near 30 Hz at fast_hot.
     - serious
     - Switch split in two fingers around one shared island diffusion.
     - ``f_low`` at fast_hot.
   * - B2
     - Bias reference noise reached the input through the OTA's tail and second-stage source
       (2 uVrms at tt).
     - serious
     - Both gates filtered while recording, bypassed in reset, fed from local diodes.
     - ``noise`` at every corner.
   * - B3
     - At slow_cold the bias core crept up from near zero current for 150 us with a 5 pF
       filter capacitor on vbp, and calibration ran on a dead preamp.
     - serious
     - Filter moved behind a local diode. ``startup`` now loads the bias with every block
       of the channel.
     - ``bias_startup`` and ``trim_error`` at slow_cold.
   * - B4
     - The trim DAC's reference took about 100 us to settle after the ramp, past the enable.
     - serious
     - Unit and diode devices at a quarter of their gate area (W = 1, L = 10).
     - ``trim_error`` at every corner.
   * - B5
     - On the first extracted core the trimmed output sat 53 to 117 mV above vmid at every
       corner. The timing capacitor of the gate ramp lay beside the tail filter's
       capacitors, and 4.5 fF from the ramp line to the filtered tail gate moved the
       output by +82 mV.
     - serious
     - Timing capacitor in the field's left column behind a vss line, its lead kept off
       every filter line, and shields under the ramp line over the tail and the vbpf bar.
     - ``trim_error`` at every corner on the extracted core; the crossings.
   * - B6
     - With en raised at the start of the supply ramp at slow_cold, the search could run
       before the bias had started. On an earlier core it ended on code 15 with 146 mV
       at out.
     - serious
     - No change beyond the fixes of B3 and B4 to the bias and the DAC reference. With
       en 1 us after the start of the ramp, the extracted core at slow_cold ended
       on code 30, as with en 60 us after the ramp, with the output 6.3 mV above vmid.
       Every bench still raises en 60 us after the ramp.
     - ``make early-enable``.

Cases found by the model and the logic benches
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A local field potential of 1 mV peak to peak below 10 Hz passes at the full 66 dB,
       because the true low corner at tt is 0.016 Hz (W3). In the 60 s spike record at
       tt it swings out by about 1.9 V, holds out at a rail 2.6 % of the time and clips
       67 of 240 spikes. The ``f_low`` row is only a maximum and cannot show it.
     - serious
     - None in this design. The specification holds vpr at one fixed value, and that
       value is set by the leakage at fast_hot (R2). A corner near 10 Hz at every corner
       needs a bias that tracks the pseudo-resistors' threshold and the junction leakage.
       The datasheet states the limit on the input's low-frequency swing.
     - ``make spike-record``.
   * - M2
     - The transistors' ``.noise`` shows no 4kTG noise of the islands' own conductance,
       whose 1/f^2 rise would reach about 300 nV/rtHz at 10 Hz at fast_hot. The ``noise``
       row at fast_hot may read low by that term.
     - moderate
     - The model adds 4kTG for both islands. At fast_hot that raises the band noise from
       3.61 to 3.73 uVrms by the model, against 3.57 uVrms from ``.noise`` on the
       transistors and the 4 uVrms limit. At tt and slow_cold the term is negligible.
     - ``model`` bench (``noise_model_uvrms``, ``noise_model_no_islands_uvrms``).
   * - L1
     - cal_sar reads ``cmp`` on the rising edge that also lowers ``cmp_en``, and the
       comparator then clears ``cmp``. The read holds only if ``cmp`` stays put for the
       flop's hold time after the edge.
     - moderate
     - No change. The comparator clears ``cmp`` 1.34 to 2.47 ns after ``cmp_en`` falls
       (``cmp_clear_ns``, fast_hot and slow_cold). The flow times the read with no credit
       for that delay, as if ``cmp`` could change at the edge itself, and still finds a
       hold slack of 0.296 ns at its fast corner after repair. The margin is therefore at
       least 1.6 ns at fast_hot.
     - ``flow`` bench (``cmp_hold_slack_ns``); ``model`` bench (``cmp_clear_ns``).
   * - L2
     - The reset test, the en pulses shorter than a clock period and en lowered during the
       search and the release (V3) had been checked only at the logic's own timing.
     - moderate
     - No change to the logic. The cocotb bench runs 43 cases at each of the three corners
       around the model's trim search (939 checks with the reset test) and finds no
       failure. The Icarus reset test finds no unknown output after en falls.
     - ``logic`` bench (rows ``logic_bench`` and ``logic_reset``); the planted fault
       ``release_tap_one_bit_short``.

