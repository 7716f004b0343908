Crossings
=========

The three sign-off corners pair slow devices with the low supply and cold, and fast
devices with the high supply and heat, with the resistors and capacitors at one end of
their range. A block can still fail where these pairings cross, for example with slow
devices at 70 C, where leakage is high and drive is low. Before the corners are closed,
each block's shortest bench is therefore run once at five crossings, outside CI.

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

This builds the d_cosim model of the calibration logic and the drawn preamp core, then
runs ``signoff run sweeps/crossings.toml -j 2``. The configuration lies outside the folder
that CI reads, so CI never runs it. A run takes about 20 minutes on two cores and leaves
its logs in ``build/signoff/crossings``.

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

The figures below come from one run of ``make crossings`` on commit c52aee8. The preamp
is its drawn core, extracted with its coupling capacitances, and the other blocks are
their schematics, as in the main configuration. The gain stage margin is the only figure
from schematics alone, since ``stab_gain`` holds no preamp. The run took 23 minutes on
two cores, most of it in ``calibrate`` (4.5 to 5.5 minutes a crossing), ``stab_preamp``
(1.5 to 3 minutes) and ``startup`` (1.5 minutes).

Its verdict was ``SIGNOFF FAIL``. Eight of the nine rows that carry a limit were met, and
the trimmed error missed its 50 mV at every crossing.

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
     - 65.56 dB
     - 65.52 dB
     - 65.62 dB
     - 65.55 dB
     - 65.63 dB
   * - Low -3 dB corner
     - at most 10 Hz
     - 1.5 Hz
     - 1.5 Hz
     - 1.8 Hz (bound)
     - 2.0 Hz (bound)
     - 2.2 Hz
   * - High -3 dB corner
     - at least 10 kHz
     - 14.6 kHz
     - 12.0 kHz
     - 13.4 kHz
     - 19.3 kHz
     - 10.5 kHz
   * - Input noise, 10 Hz to 10 kHz
     - at most 4 uVrms
     - 3.57 uVrms
     - 3.66 uVrms
     - 3.31 uVrms
     - 3.19 uVrms
     - 3.71 uVrms
   * - Output error after trim, no mismatch
     - at most 50 mV
     - 75.6 mV (fails)
     - 76.7 mV (fails)
     - 119.2 mV (fails)
     - 98.1 mV (fails)
     - 61.0 mV (fails)
   * - Output error before trim, code 32
     - reported
     - 16.0 mV
     - 25.2 mV
     - 13.4 mV
     - 9.2 mV
     - 19.6 mV
   * - Enable to done
     - at most 100 us
     - 89.0 us
     - 89.0 us
     - 89.0 us
     - 89.0 us
     - 89.0 us
   * - Preamp phase margin, worst of recording and reset
     - at least 45 deg
     - 79.3 deg
     - 84.1 deg
     - 80.6 deg
     - 72.6 deg
     - 83.9 deg
   * - Preamp reset loop, 5 kOhm sources
     - reported
     - 52.4 deg
     - 55.2 deg
     - 56.4 deg
     - 42.6 deg
     - 56.5 deg
   * - Preamp release sweep, worst, 20 kOhm sources
     - reported
     - 25.3 deg at 0.525 V
     - 24.3 deg at 0.675 V
     - 25.3 deg at 0.6 V
     - 24.9 deg at 0.3 V
     - 25.9 deg at 0.85 V
   * - Preamp release sweep, worst, 5 kOhm sources
     - reported
     - 17.6 deg at 0.475 V
     - 17.8 deg at 0.625 V
     - 18.4 deg at 0.55 V
     - 16.0 deg at 0.25 V
     - 19.7 deg at 0.825 V
   * - Gain stage phase margin, 2 pF (schematic)
     - at least 45 deg
     - 75.7 deg
     - 75.1 deg
     - 75.6 deg
     - 73.1 deg
     - 77.8 deg
   * - Bias start-up after the supply ramp
     - at most 50 us
     - 0.08 us
     - 0 us
     - 0 us
     - 0.21 us
     - 0 us

At ``ff_1v98_0c`` and ``ss_1v62_0c_rc_low`` the operating point does not converge with
gmin 1e-15, so the low corner is the upper bound taken at gmin 1e-12 (marked "bound").
The reset loop sets the preamp's row at every crossing, and the recording loop stays
between 93.6 and 94.3 degrees.

Findings
--------

The trimmed error fails at every crossing, with the output 61 to 119 mV above vmid after
done. It came with the wider gate-ramp replica and the eight-unit timing capacitor of
commit 99b7eb3. The run just before, on commit 7dab18b with the same benches and the
extracted core, passed with 9.0 to 42.1 mV, and its other figures differ from the ones
above by less than 0.1 degree, 0.1 mV or 0.1 %. The gate voltage just before done
(``release_gate_v``) barely moved between the two runs (0.46 to 1.03 V against 0.48 to
1.05 V), so the ramp still ends at about the same gate voltage. These runs do not show
where the extra charge comes from.

The reset loop with 5 kOhm sources falls to 42.6 degrees at ``ss_1v62_0c_rc_low``,
below the 45 degrees that the stability row asks of the 20 kOhm loop. This crossing
differs from slow_cold only in its resistors and capacitors, which are low here, and the
extracted core gives 50.9 degrees for the same loop at slow_cold (``signoff sim`` of
``stab_preamp`` in the main configuration, commit 7dab18b). The OTA's nulling resistor is
a res_high_po, so it is the likely cause, but no run has separated it yet. That loop has
no row of its own, so the run does not fail on it.

The release sweep gives 24 to 26 degrees with 20 kOhm sources and 16 to 20 degrees with
5 kOhm sources at every crossing, much as at the three corners. The stability row covers
only recording and reset, so these margins while the switch is partly on are reported
and not judged.

An earlier run of the same benches, with every block as its schematic and the preamp of
commit 4bc9958 (the switch still beside its off dummy), passed. It gave 0.2 mV of trimmed
error and 44.2 degrees for the 5 kOhm reset loop at ``ss_1v62_0c_rc_low``.
