Design review
=============

The plan was reviewed before design work by reading it against the specification, with
concrete failing cases worked by hand and a few operating-point runs on the kit. The
findings below were folded into the plan. Cases from a second reading of the plan, the
reviews of the landed channel, and cases found while building follow in their own
tables. Each entry names the bench or run that covers it.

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
       common source would sit above vdd. The reading expected the OTA to fail at every
       corner, but the planted fault's run gives 65.9 dB at 1 kHz at tt and fails
       only at slow_cold, where the supply is lowest and the threshold highest.
     - serious
     - Pair and tail in pfet_01v8_lvt, bodies on the common source. No pfet_01v8 pair sits at
       vmid anywhere (the gain stage and comparator pairs are nfet_01v8).
     - ``ac`` prints the tail's source-drain voltage (``tail_vsd_mv``) at every corner.
       The planted fault ``regular_vt_pair`` swaps the pair back in the schematic and the
       layout script and fails the ``f_high`` row at slow_cold on the extracted core.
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
     - ``trim_error`` row in the mismatch run at every corner, the mean of out - vmid in
       calibrate's window after done.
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
       5 pF of pad and wiring capacitance on each input, and took the error as the mean
       of out - vmid over the 190 us after done (now a shorter window once out has
       settled, Y5). On the extracted core at tt, 16 seeds
       gave a mean of -1.2 mV, a sigma of 8.9 mV, a worst of 16.0 mV and none over 50 mV
       with the slow release. With the switch gates snapped off at rstb they gave -135.5
       mV, 33.5 mV, 195.8 mV and 16 of 16, since the electrode switch, narrower than the
       feedback switch, leaves its charge unbalanced when it opens at once.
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
       The switch's kT/C2 and the OTA's sampled noise are calculated by the model, as the
       preamp note describes, and combined by root sum of squares in the model's
       trimmed-error sigma (results table, ``model.trimmed_sigma_mv``). The feedback
       switch's resistance at the snap is in the results table
       (``calibrate.switch_mohm``). It is still short of the 100 MOhm aim at tt and
       slow_cold (X2), so the freeze has not moved as far as the plan hoped.
     - ``calibrate`` with the sources' noise in the mismatch run; the ``model`` bench.
   * - V2
     - done marked only the start of the release, so the output was not yet valid when
       the row was timed.
     - serious
     - done rises at the end of the release. As first built, the search made one
       decision per clock period, 60 us in all, which left 25 us for the release; this
       entry said wrongly that it decided on both edges. The both-edge search of X2
       now takes 30 us and leaves 50 us for the release, and ``cal_time`` stays within
       the 100 us over every phase of en (results table, ``calibrate.cal_time_us``).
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
       at low resistance. At tt it takes the switch from 0.5 to 10 MOhm in about the
       first 9 us after rstb (a noiseless calibrate run on the extracted core with the
       earlier 25 us release and the same ramp), so the 50 us release spends most of its
       time above that range. ``stab_preamp`` sweeps the switch gate over the ramp's
       values at every corner with 20 kOhm and 5 kOhm sources, and the results table
       gives the worst margins (``stab_preamp.release_pm_20k_deg``,
       ``stab_preamp.release_pm_5k_deg``). They stay far below 45 degrees, and X3
       follows the ringing.
     - ``stab_preamp`` release sweep (``release_pm_20k_deg``, ``release_pm_5k_deg``).

Review of the second and third landings
---------------------------------------

The landed channel was read as netlists, waveforms and documents, tried from a clean
clone, and run on fresh mismatch draws that CI does not use.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Each side's two pseudo-resistors shared a floating n-well on their middle node.
       Its junction to the substrate leaks a few fA, while the pseudo-resistor carries
       about 1 fA in its linear range, so the well and the island settled below their
       reference. Only the sides' difference reaches out, 20 times larger, and 1 % of
       leakage mismatch gave about 6.7 mV there. No bench simulated it, and no
       extraction carries the well diode.
     - serious
     - Each pseudo-resistor has its own n-well on its side's reference (vmid on the
       electrode side, prefb on the feedback side), in the schematic and the layout, so
       no well floats. The first form of this fix put XPR1's well on vmid on both sides,
       which gave the feedback island a path to vmid (Y1). The leakage deck of that time
       placed the kit's well diode at the drawn area of every pseudo-resistor well, with
       the feedback side's leakage 20 % above the electrode side's, and on the netlist
       with the shared floating well it gave 0.89, 0.0047 and 93.3 mV at tt, slow_cold
       and fast_hot (extracted core). ``leakage`` now compares the settled recording
       point with the reset point over mismatch samples (Y1), and its figure is in the
       results table.
     - ``leakage`` at every corner over 8 mismatch samples, held within 10 mV by the
       channel configuration's own ``leakage`` row; the model's drift term.
   * - X2
     - cal_sar made one decision per clock period, so the search took 60 us, the release
       had 25 us, and done snapped the switches off at 24 to 32 MOhm (tt, fast_hot). On
       24 fresh draws at fast_hot the trimmed error had a mean of +17.5 mV and a sigma of
       12.8 mV, about 0.5 % of parts over 50 mV by a normal fit, and the search left a
       residue that was positive by construction.
     - serious
     - cal_sar decides on both clock edges, six decisions in 30 us, and the release gets
       50 us. The results table gives the enable-to-done time over the phases of en and
       the release (``calibrate.cal_time_us``, ``calibrate.release_us``). The trim DAC's
       half-step sink centres the search residue (see the design failures).
       ``calibrate`` prints the feedback switch's resistance at the snap
       (``calibrate.switch_mohm``) and the search residue (``calibrate.search_residue_mv``).
       The fresh-draw run's figures, the search residue's centre among them (open as
       ``search_residue_centre`` at fast_hot), are in the README's Recorded runs.
       The aim of 100 MOhm at the snap is met at fast_hot and missed at tt and slow_cold.
       Three ramp rates were tried (design failures, "Ramp rate and the switch at the
       snap"), and the open item ``switch_at_snap`` in ``signoff/pending`` keeps the aim
       open.
     - ``cal_time`` row; ``tests/test_cal_sar_cosim.py`` and the ``logic`` bench for the
       timing; ``make mismatch`` (48 fresh draws at fast_hot, 16 at tt and slow_cold, on
       a seed that CI does not use), whose results are in the README's Recorded runs
       table.
   * - X3
     - The release sweep of ``stab_preamp`` gave 25.4, 26.9 and 23.3 degrees with
       20 kOhm sources and 18.1, 20.2 and 15.1 degrees with 5 kOhm (tt, slow_cold,
       fast_hot) on every power-up, and no row or datasheet line showed it.
     - moderate
     - The results tables give the release margins (``stab_preamp.release_pm_20k_deg``,
       ``stab_preamp.release_pm_5k_deg``). ``release_step`` holds the switch gate at the
       worst margin at every corner, steps the input by 20 uV, and prints the time until
       pre stays within 1 % of its final value (``release_step.settle_us``). The ringing
       lasts far beyond the 5 us aim (about 56 us at tt in the ``release_step`` run on
       the extracted core), so the case stays open as ``release_ringing`` in
       ``signoff/pending``.
     - ``stab_preamp`` release sweep and ``release_step`` at every corner.
   * - X4
     - At slow_cold the gain stage's input pair had 0.131 V of Vds against a Vdsat of
       0.063 V and its tail 0.179 V against 0.116 V. The comparator's pair sat over a
       single W = 0.42, L = 16 tail, and its offset bench ran in no configuration.
     - moderate
     - ``stab_gain`` prints Vds - Vdsat of the gain stage's input pair and tail at every
       corner. ``comparator_offset`` is a bench of the channel configuration and prints
       the nominal offset, the pair's Vds - Vdsat and the tail node. The tail was a
       triode device then, and it is a biased current source behind a switch since Y2,
       with its own Vds - Vdsat printed. The results tables carry these figures.
     - ``stab_gain`` (``pair_margin_mv``, ``tail_margin_mv``); ``comparator_offset``
       (``offset_mv``, ``pair_margin_mv``, ``tail_vds_mv``).
   * - X5
     - The model gave only the search residue, so it could not predict the trimmed
       error's distribution or the leakage drift of X1.
     - moderate
     - The model carries the release residue and the leakage drift, taken from benches
       at the same corner, and predicts the trimmed error's mean and sigma
       (``model.trimmed_mean_mv``, ``model.trimmed_sigma_mv`` in the results table).
       ``tb/cal_sar_bench.py`` fails on a missing parameter, and ``model/record.py``
       takes the CMRR from the parameters.
     - ``model`` bench at every corner.
   * - X6
     - The 5 pF on each input band-limits the sources' noise that the release freezes,
       but it was a bench condition that the datasheet did not state.
     - moderate
     - The README and the datasheet state the 5 pF of pad and wiring capacitance on each
       input as a condition of the trimmed-error figures.
     - The datasheet's electrical characteristics; the README's results.
   * - X7
     - Figures were copied by hand into six documents, and some copies were stale or
       wrong. The datasheet gave 30 us for the search when the RTL took 60 us, and a
       bias start-up of 0 us at every corner where CI gave 0.064 us at slow_cold.
     - moderate
     - ``sweeps/results_tables.py`` writes the README's and the datasheet's results
       tables from the named run's report and says so above each table, and
       ``tests/test_results_tables.py`` tests it. The notes cite those tables. The
       statements that the review listed were corrected where they stood in the
       documents: the search timing, the gain (the datasheet takes A from the table),
       the start-up time, the extracted margin of the 5 kOhm reset loop (design
       failures), R1 above, and the DRC rules that are not run (README and datasheet).
       The model's parameter files carry no absolute path. The README's command for
       the schematic figures names ``cmrr``, and its hand-written table gave way to the
       generated one. The gains in
       the planted faults' headers were not compared with a run again.
     - ``tests/test_results_tables.py``.
   * - X8
     - ``make main`` ran the eight-sample ``calibrate`` and then ``record``, 27 minutes
       on two cores with nothing printed until the end, and CI took 42 to 50 minutes
       against its 30-minute aim.
     - moderate
     - ``make main`` runs one calibration and one recording at tt on two cores and says
       what it runs before it starts. The README states its time, which misses the
       5-minute aim because of the recording transient (``main_time`` in
       ``signoff/pending``). The noisy window of ``calibrate`` starts 32 us after en,
       shortly before the release.
     - The README's commands and its time of CI.
   * - X9
     - A 5 mVpp differential burst of 1 ms while recording at tt railed out, and out then
       drifted for seconds (-18 mV at 30 ms against -1.5 mV without the burst), because
       the feedback side's middle node, the floating well of X1, kept the swing's charge.
     - moderate
     - With both pseudo-resistor wells on the side's reference, the middle node no
       longer stores the swing's charge in a floating well. ``recovery`` drives a 5 mVpp
       differential burst while recording and prints out - vmid 30 ms and 1 s after it,
       and the shift against the same run without the burst (``recovery.*``). Before the
       fix the shift at 30 ms was 0.06, -0.25 and 20.65 mV at tt, slow_cold and fast_hot
       (extracted core). With XPR1's well on prefb (Y1) the feedback island's junctions
       follow pre, and at fast_hot the shift 30 ms after the burst grew to about 135 mV
       in a nominal run. It is gone 1 s after the burst at every corner. The figures for
       the present wells are in the results table, and the design failures give the
       history ("Feedback well on pre", "Feedback island's junction on vmid"). These
       rows are reported only. The fast-settle control that holds the preamp in reset
       through a large input is later work (Y3).
     - ``recovery`` at every corner.
   * - X10
     - When en returned, the search flops left reset on the same rising edge that clocked
       them, and the flow timed setup and hold only.
     - moderate
     - Each register bank's clear is released by the other edge's synchroniser flop,
       half a period from its own clock edge (see the cal_sar note). The flow prints the
       recovery and removal slack of the asynchronous clear at both corners
       (``flow.recovery_slack_ns``, ``flow.removal_slack_ns``).
     - ``flow`` bench; the datasheet's logic table.

Review of the fourth landing
----------------------------

The landed channel was read again as netlists, waveforms and documents, tried from a
clean clone and run on cases that CI does not use. Y3, Y4 and Y6 lie outside the
specification's rows and are listed in ``signoff/pending`` until they are built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - X1's fix put XPR1's well on vmid on both sides, so the feedback island had
       junctions to vmid about as strong as its paths to pre. The loop holds that
       island at vmid plus the OTA's offset, so once the switches were off, pre settled
       near twice the offset that the search had trimmed in reset. With 1 mV in series
       with the OTA's input at fast_hot, out moved by 25 mV, over C2/G (82 ms at
       fast_hot, seconds at tt), which no calibrate run reaches. The leakage bench
       compared two recording points with its diodes on driven nodes and read 0.00 mV.
     - serious
     - XPR1's well is on its side's reference, prefb on the feedback side, in the
       schematic and the layout (DRC and LVS clean). ``leakage`` now compares the
       settled recording point with the reset point at code 32, with the DAC's half step
       added back, over 8 mismatch samples at every corner. On the wiring with the well
       on vmid it gave at most 9.7, 8.6 and 18.2 mV at tt, slow_cold and fast_hot (two
       tt samples found no recording point), and 0.26, 0.32 and 0.27 mV with the well on
       prefb, on the same samples (extracted core, before the comparator of Y2). The
       feedback island's junctions now follow pre, so a large negative swing of pre can
       forward bias them. The recovery bench's shift 30 ms after its burst rose from
       18.5 to 135.5 mV at fast_hot in a nominal run, and is gone 1 s after it (X9).
     - ``leakage`` row over 8 samples at every corner; the settled population of
       ``make mismatch``; the model's drift term.
   * - Y2
     - The comparator precharged its tail to vdd and then switched the long gate of
       its tail device rail to rail while the tail floated. Its channel charge lifted
       the tail and the pair's drains 0.4 to 0.9 V above vdd at every strobe, which
       forward-biased the precharge devices' drains into their well.
     - moderate
     - The tail is no longer precharged. It is a current source of two units on vbn
       behind a short switch that is closed while cmp_en is high and the latch has not
       decided, so the pair's channel forms while the precharge still holds its
       drains. The logic nets carry small MIM loads and the latch's series pfets are
       narrower, because fast edges on bare gates coupled up to 340 mV past the rails.
       The comparator's own bench now prints the highest excursion of any of its nodes
       above vdd and below vss. The landed comparator gave 724, 598 and 740 mV above
       vdd and 252, 246 and 256 mV below vss at tt, slow_cold and fast_hot, the present
       one 65, 42 and 65 mV above and 60, 49 and 69 mV below (schematic). The nominal
       calibrate runs end on the same codes as before (30, 31 and 30). Over CI's own 8
       samples at every corner, 22 of the 24 searches end on the same code as with the
       landed netlist and two move by one code, fast_hot sample 5 from 30 to 29 and
       slow_cold sample 7 from 29 to 30. The comparator's own draws, its tail current and
       its kick on out (0.2 mV against 1.2 to 1.6 mV) all changed, and slow_cold sample
       7 ended its search 0.04 mV from the threshold (``make window-compare``'s runs
       against the same samples of the landed netlist, run up to rstb).
     - ``comparator_overshoot`` and ``comparator_undershoot`` rows at every corner,
       and at the five crossings.
   * - Y3
     - A differential artefact of a few tens of mV for about a millisecond, as a
       stimulus through the same electrodes makes, rails out for longer than 30 ms at
       every corner and lets it return only about a second later.
     - serious for the use, outside the specification's rows
     - Not built yet: a fast-settle input that holds the preamp in reset through the
       stimulus and releases it slowly afterwards, keeping the trim code.
     - ``fast_settle`` in ``signoff/pending``.
   * - Y4
     - A field potential below 10 Hz passes at the full gain and rails out, because
       the islands' own low corner lies far below 10 Hz at tt and slow_cold (M1).
     - moderate, outside the specification's rows
     - Not built yet: a spike-band mode with its low corner near 300 Hz at every corner.
     - ``spike_band_mode`` in ``signoff/pending``.
   * - Y5
     - CI took 47 minutes against its 30-minute aim, 332 run-minutes of which the 24
       calibrate samples took 198, and ``make main`` 11 minutes 20 seconds against 5.
       The calibrate deck forced the sources' 50 ns noise steps through the 190 us
       after done, and the comparator's clock toggled its delay line while recording.
     - moderate
     - The sources' noise stops 3 us after done, and calibrate takes the mean of out
       over 10 us from done + 80 us, where out has settled to within 0.05 mV of its
       value 190 us after done. ``make window-compare`` sets that window against the
       190 us one on CI's own samples (README, Recorded runs). The record run covers
       2.25 ms and fits from 0.25 ms, release_step runs its steps for 160 us at a 50 ns
       step, and the comparator's clock is gated inside the comparator while cmp_en
       is low. A clean clone's ``.ci/run`` then took 18 minutes 41 seconds and 131
       run-minutes (``sweeps/run_minutes.py``), and ``make main`` 2 minutes 50 seconds
       from a fresh clone.
     - CI time and its run-minutes by bench in the README.
   * - Y6
     - The drawn core loses about 10 dB of supply rejection against its schematic:
       PSRR at 50 Hz of 65.2, 64.7 and 64.3 dB at tt, slow_cold and fast_hot on the
       extracted core, and 58.1 dB at ff, 1.62 V, 70 C.
     - moderate
     - Not built yet: find the couplings that the drawing adds and redraw the core, with
       a row holding PSRR at 50 Hz at 60 dB or more.
     - ``psrr_drawn_core`` in ``signoff/pending``.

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
   * - B7
     - ``stab_preamp``'s inputs had no pads, and with 5 pF the reset margin fell to
       54.6 degrees at fast_hot.
     - moderate
     - A second Miller capacitor joins Cc in reset.
     - ``preamp_stability_stretch``, pads on the bench.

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
     - cal_sar reads ``cmp`` for bit 0 on the edge that also lowers ``cmp_en``, and the
       comparator then clears ``cmp``. The read holds only if ``cmp`` stays put for the
       flop's hold time after the edge. With the both-edge search that is edge 6, of
       either polarity. At the other edges the comparator's output latch holds ``cmp``
       through the precharge strobe, so only this read depends on the clear's delay.
     - moderate
     - No change. In the channel configuration's clean-clone run of commit e9d26e2 the
       comparator clears ``cmp`` 1.34 to 2.69 ns after ``cmp_en`` falls
       (``cmp_clear_ns``, fast_hot and slow_cold, schematic). The flow times the read on
       both banks with no credit for that delay, as if ``cmp`` could change at the edge
       itself, and still finds a hold slack of 0.320 ns at its fast corner after repair
       (``cmp_hold_slack_ns``, routed logic). The margin is therefore at least 1.6 ns at
       fast_hot.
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

