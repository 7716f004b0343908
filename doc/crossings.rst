Crossings
=========

The three sign-off corners pair slow devices with the low supply and cold, and fast
devices with the high supply and heat, with the resistors and capacitors at one end of
their range. A block can still fail where these pairings cross, for example with slow
devices at 70 C, where leakage is high and drive is low. Before the corners are closed,
each block's shortest bench is therefore run once at five crossings, on the schematic and
outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd
     - vmid
     - Temperature
     - Resistors and capacitors
   * - ``ss_1v62_70c``
     - ss
     - 1.62 V
     - 0.81 V
     - 70 C
     - typical
   * - ``ff_1v62_70c``
     - ff
     - 1.62 V
     - 0.81 V
     - 70 C
     - typical
   * - ``ff_1v98_0c``
     - ff
     - 1.98 V
     - 0.99 V
     - 0 C
     - typical
   * - ``ss_1v62_0c_rc_low``
     - ss
     - 1.62 V
     - 0.81 V
     - 0 C
     - low
   * - ``ff_1v98_70c_rc_high``
     - ff
     - 1.98 V
     - 0.99 V
     - 70 C
     - high

The last two crossings take the supply of the nearby corner. Every crossing keeps the
bench conditions of the corners (20 kOhm sources, 2 pF load, 100 kHz clock).

Running the crossings
---------------------

From the repository root::

   make crossings

This builds the d_cosim model of the calibration logic and runs
``signoff run sweeps/crossings.toml -j 2``. The configuration lies outside the folder
that CI reads, so CI never runs it. A run takes about eight minutes on two cores and
leaves its logs in ``build/signoff/crossings``.

The configuration runs ``ac``, ``noise``, ``stab_preamp``, ``stab_gain``, ``startup`` and
``calibrate`` of the main configuration, once at each crossing. Its rows carry the limits
of the specification's rows for the same figures. ``calibrate`` runs without mismatch,
because signoff takes a mismatch row only with two samples or more. Three rows are
reported without a limit: the preamp's reset loop with 5 kOhm sources, and the worst
margin of the release sweep with 20 kOhm and with 5 kOhm sources. The release sweep holds
the reset switches' gate at DC values from fully on to off, and ``stab_preamp`` prints the
gate voltage of its worst point.

Results
-------

Every figure below comes from the schematic (every block as transistors, none from the
drawn preamp core) in one run of ``make crossings`` on commit 4bc9958. Its verdict was
``SIGNOFF PASS``, with all nine rows that carry a limit met.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 12 14

   * - Figure
     - Limit
     - ``ss_1v62_70c``
     - ``ff_1v62_70c``
     - ``ff_1v98_0c``
     - ``ss_1v62_0c_rc_low``
     - ``ff_1v98_70c_rc_high``
   * - Gain at 1 kHz
     - 64.5 to 67.5 dB
     - 65.55 dB
     - 65.53 dB
     - 65.58 dB
     - 65.48 dB
     - 65.60 dB
   * - Low -3 dB corner
     - at most 10 Hz
     - 2.5 Hz
     - 2.5 Hz
     - 3.8 Hz (bound)
     - 4.3 Hz (bound)
     - 3.0 Hz
   * - High -3 dB corner
     - at least 10 kHz
     - 15.9 kHz
     - 13.0 kHz
     - 14.5 kHz
     - 21.4 kHz
     - 11.3 kHz
   * - Input noise, 10 Hz to 10 kHz
     - at most 4 uVrms
     - 3.55 uVrms
     - 3.64 uVrms
     - 3.29 uVrms
     - 3.17 uVrms
     - 3.69 uVrms
   * - Output error after trim, no mismatch
     - at most 50 mV
     - 1.0 mV
     - 7.6 mV
     - 10.4 mV
     - 0.2 mV
     - 17.7 mV
   * - Output error before trim, code 32
     - reported
     - 15.0 mV
     - 25.0 mV
     - 13.2 mV
     - 8.7 mV
     - 19.4 mV
   * - Enable to done
     - at most 100 us
     - 89.0 us
     - 89.0 us
     - 89.0 us
     - 89.0 us
     - 89.0 us
   * - Preamp phase margin, worst of recording and reset
     - at least 45 deg
     - 85.0 deg
     - 89.6 deg
     - 87.2 deg
     - 76.4 deg
     - 90.3 deg
   * - Preamp reset loop, 5 kOhm sources
     - reported
     - 55.4 deg
     - 58.1 deg
     - 60.1 deg
     - 44.2 deg
     - 60.1 deg
   * - Preamp release sweep, worst, 20 kOhm sources
     - reported
     - 25.3 deg at 0.525 V
     - 24.2 deg at 0.675 V
     - 25.7 deg at 0.6 V
     - 25.3 deg at 0.3 V
     - 25.9 deg at 0.85 V
   * - Preamp release sweep, worst, 5 kOhm sources
     - reported
     - 17.3 deg at 0.475 V
     - 17.5 deg at 0.625 V
     - 18.4 deg at 0.55 V
     - 15.9 deg at 0.25 V
     - 19.5 deg at 0.825 V
   * - Gain stage phase margin, 2 pF
     - at least 45 deg
     - 75.7 deg
     - 75.1 deg
     - 75.6 deg
     - 73.1 deg
     - 77.8 deg
   * - Bias start-up after the supply ramp
     - at most 50 us
     - 0.06 us
     - 0 us
     - 0 us
     - 0.20 us
     - 0 us

At ``ff_1v98_0c`` and ``ss_1v62_0c_rc_low`` the operating point does not converge with
gmin 1e-15, so the low corner is the upper bound taken at gmin 1e-12 (marked "bound").
The reset loop sets the preamp's row at every crossing, and the recording loop stays
between 93.2 and 93.8 degrees.

Two results need attention even though the run passed. The reset loop with 5 kOhm
sources falls to 44.2 degrees at ``ss_1v62_0c_rc_low``, below the 45 degrees that the
stability row asks of the 20 kOhm loop. This crossing differs from slow_cold only in its
resistors and capacitors, which are low here, and slow_cold gives 52.8 degrees for the
same loop. The OTA's nulling resistor is a res_high_po, so it is the likely cause, but no
run has separated it yet. That loop has no row of its own, so the run does not fail on it.
The release sweep gives 24 to 26 degrees with 20 kOhm sources and 16 to 20 degrees with
5 kOhm sources at every crossing, much as at the three corners. The stability row covers
only recording and reset, so these margins while the switch is partly on are reported
and not judged.
