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
runs ``signoff run sweeps/crossings.toml -j $(JOBS)``, with four jobs unless ``JOBS`` is
given. The configuration lies outside the folder that CI reads, so CI never runs it. It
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

The figures below come from one run of ``make crossings JOBS=6`` on commit 2fa226c, the
layout with the timing capacitor moved away from the bias filters. That logic decided
once per clock period and released the switches for 25 us, so the calibration figures
(trimmed error, error before trim, enable to done) are those of the earlier timing. The
crossings have not been run with the both-edge search and the 50 us release yet. The
preamp is its drawn core, extracted with its coupling capacitances, and the other blocks are their
schematics, as in the main configuration. The gain stage margin is the only figure from
schematics alone, since ``stab_gain`` holds no preamp. The run took 8 minutes on six
cores, most of it in ``calibrate``.

Its verdict was ``SIGNOFF PASS``. Every row that carries a limit was met at every
crossing.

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
     - 65.67 dB
     - 65.62 dB
     - 65.72 dB
     - 65.67 dB
     - 65.73 dB
   * - Low -3 dB corner
     - at most 10 Hz
     - 1.5 Hz
     - 1.5 Hz
     - 1.8 Hz (bound)
     - 2.0 Hz (bound)
     - 2.2 Hz
   * - High -3 dB corner
     - at least 10 kHz
     - 14.4 kHz
     - 11.8 kHz
     - 13.2 kHz
     - 19.0 kHz
     - 10.4 kHz
   * - Input noise, 10 Hz to 10 kHz
     - at most 4 uVrms
     - 3.57 uVrms
     - 3.66 uVrms
     - 3.31 uVrms
     - 3.19 uVrms
     - 3.71 uVrms
   * - Output error after trim, no mismatch
     - at most 50 mV
     - 2.9 mV
     - 6.1 mV
     - 4.9 mV
     - 4.2 mV
     - 16.8 mV
   * - Output error before trim, code 32
     - reported
     - 16.0 mV
     - 25.2 mV
     - 13.3 mV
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
     - 78.0 deg
     - 82.2 deg
     - 80.1 deg
     - 65.8 deg
     - 83.2 deg
   * - Preamp reset loop, 5 kOhm sources
     - reported
     - 49.9 deg
     - 53.1 deg
     - 54.7 deg
     - 37.9 deg
     - 55.3 deg
   * - Preamp release sweep, worst, 20 kOhm sources
     - reported
     - 25.1 deg at 0.5 V
     - 24.2 deg at 0.65 V
     - 25.3 deg at 0.575 V
     - 24.9 deg at 0.275 V
     - 25.7 deg at 0.85 V
   * - Preamp release sweep, worst, 5 kOhm sources
     - reported
     - 17.6 deg at 0.45 V
     - 17.8 deg at 0.6 V
     - 18.4 deg at 0.55 V
     - 16.0 deg at 0.225 V
     - 19.6 deg at 0.8 V
   * - Gain stage phase margin, 2 pF (schematic)
     - at least 45 deg
     - 75.7 deg
     - 75.1 deg
     - 75.6 deg
     - 73.1 deg
     - 77.8 deg
   * - Bias start-up after the supply ramp
     - at most 50 us
     - 0.07 us
     - 0 us
     - 0 us
     - 0.21 us
     - 0 us

At ``ff_1v98_0c`` and ``ss_1v62_0c_rc_low`` the operating point does not converge with
gmin 1e-15, so the low corner is the upper bound taken at gmin 1e-12 (marked "bound").
The reset loop sets the preamp's row at every crossing, and the recording loop stays
between 93.5 and 94.3 degrees.

Findings
--------

The trimmed error is 2.9 to 16.8 mV. The run on commit 0e34c8a failed it at every
crossing with 61 to 119 mV, because the ramp line coupled into the tail's filtered gate
(see the design failures, "Ramp coupling into the bias filter nodes").

The reset loop with 5 kOhm sources falls to 37.9 degrees at ``ss_1v62_0c_rc_low``. This
crossing differs from slow_cold only in its resistors and capacitors, which are low
here, and the same loop gives 46.9 degrees at slow_cold in the main configuration. The
OTA's nulling resistor is a res_high_po, so it is the likely cause, but no run has
separated it yet. That loop has no row of its own, and the stability row, with the
specification's 20 kOhm sources, is met there at 65.8 degrees.

The release sweep gives 24 to 26 degrees with 20 kOhm sources and 16 to 20 degrees with
5 kOhm sources at every crossing, much as at the three corners. The stability row covers
only recording and reset, so these margins while the switch is partly on are reported
and not judged. At tt the ramp took the switch through that range (about 0.5 to
10 MOhm) in the first 9 us of the 25 us release (see the preamp note).

Comparator and settled drift
----------------------------

The comparator with its biased tail and gated clock, and the leakage bench that compares
the settled recording point with the reset point, were run at the five crossings with
``signoff sim sweeps/crossings.toml comparator_offset leakage -j 2`` (comparator as its
schematic, preamp extracted, nominal, no mismatch). The other benches were not run again
for these changes. Every row was met.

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
   * - Comparator nodes above vdd, highest
     - at most 100 mV
     - 45.1 mV
     - 48.8 mV
     - 63.5 mV
     - 45.7 mV
     - 58.5 mV
   * - Comparator nodes below vss, lowest
     - at most 100 mV
     - 80.7 mV
     - 67.8 mV
     - 64.7 mV
     - 70.9 mV
     - 52.2 mV
   * - Decision delay from the edge, 1 mV overdrive
     - reported
     - 98.6 ns
     - 73.9 ns
     - 58.8 ns
     - 91.2 ns
     - 62.9 ns
   * - First decision after ``cmp_en``, rising / falling edge
     - reported
     - 99.6 / 73.6 ns
     - 75.5 / 66.5 ns
     - 95.8 / 95.8 ns
     - 92.9 / 78.9 ns
     - 91.6 / 91.6 ns
   * - Tail current source, Vds - Vdsat
     - reported
     - 90 mV
     - 124 mV
     - 272 mV
     - 78 mV
     - 286 mV
   * - Settled drift from the reset point, code 32
     - at most 10 mV
     - -0.99 mV
     - -0.85 mV
     - +1.06 mV
     - -0.29 mV
     - +0.29 mV

At the crossings with 1.62 V the first decision after an enable on a falling edge comes
up to 26 ns sooner than after a rising one, because ``en_late`` rather than the strobe
then sets its start, and both stay far inside the half period. The drift row's residue
here is mostly the DAC's half step, which the bench takes from the supply as at the
sign-off corners: ``pre`` moves by less than 1 uV between the reset and the recording
point at every crossing.

Preamp stability with the input pads
------------------------------------

``stab_preamp`` with the 5 pF pad on each input and the reset compensation capacitor was
run at the five crossings with ``signoff sim sweeps/crossings.toml stab_preamp -j 4`` on
commit b8007fa (preamp extracted, nominal). The figures in the first table above come
from a bench without the pads and a preamp without that capacitor.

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
   * - Preamp phase margin, worst of recording and reset
     - at least 45 deg
     - 66.8 deg
     - 73.7 deg
     - 63.7 deg
     - 74.1 deg
     - 67.7 deg
   * - Preamp reset loop, 5 kOhm sources
     - reported
     - 63.0 deg
     - 66.5 deg
     - 65.1 deg
     - 58.3 deg
     - 64.8 deg
   * - Preamp release sweep, worst, 20 kOhm sources
     - reported
     - 25.0 deg
     - 24.0 deg
     - 25.3 deg
     - 24.7 deg
     - 25.7 deg
   * - Preamp release sweep, worst, 5 kOhm sources
     - reported
     - 17.4 deg
     - 17.6 deg
     - 18.3 deg
     - 15.8 deg
     - 19.5 deg

The reset loop sets the row at every crossing, and the recording loop stays between
93.5 and 94.3 degrees. The margin is at least the 60-degree stretch at every crossing.
