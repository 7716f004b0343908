mekspikefront datasheet
=======================

mekspikefront is one low-noise recording channel for an implantable nerve-bridging chip,
in SKY130 on 1.8 V devices. The electrode and its reference enter through 20.6 pF input
capacitors into a capacitive-feedback preamp with a gain of 100. A DC-coupled gain stage
of 20 (1 + Rf/Rg) follows and drives the chip's ADC with an output centred on the ADC's
mid-supply reference. At every enable a 6-bit successive-approximation search trims the
output offset with a current DAC at the gain stage's summing node, reading a StrongARM
comparator against mid-supply. A beta multiplier with start-up biases every block.

.. code-block:: text

               rsrc                 pre                              out
    inp  ----/\/\---+--C1--+-----------+   +------------+          +----> ADC, 2 pF
                           | preamp    +---+ gain_stage +----+-----+
    inn  ----/\/\---+--C1--+ x100      |   | x20        |    |     |
                           | OTA, C2,  |   +-----+------+    |  +--+---------+
    vpr  ------------------+ pseudo-R, |         | fb        |  | comparator +--> cmp
                           | reset     |      trim_dac       |  +--+---------+
                           +-----+-----+         ^ trim[5:0] |     | vmid, clk
                                 | rstb, done    |           |     |
                                 +-------+-------+-----------+-----+
                                         |
                                     cal_sar  <-- clk, en       bias --> vbn, vbp

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, die at 0 to 70 C
   * - inp
     - input
     - electrode, through C1 (20.6 pF)
   * - inn
     - input
     - reference electrode, through C1
   * - vmid
     - input
     - mid-supply reference of the ADC, the output's zero
   * - vpr
     - input
     - pseudo-resistor gate bias, one fixed value of 0.85 V at every corner
   * - clk
     - input
     - 100 kHz clock
   * - en
     - input
     - enable, asynchronous; low holds the channel idle
   * - out
     - output
     - vmid + A x (inp - inn) over the band, into up to 2 pF, with A the channel's gain
       at 1 kHz from the results table
   * - done
     - output
     - calibration and release complete, out is valid

Modes and timing
----------------

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 10 10 50

   * - Mode
     - en
     - rstb
     - cmp_en
     - trim
     - State
   * - Idle
     - 0
     - 0
     - 0
     - 32
     - C2 shorted by the reset switches, the preamp follows vmid, comparator held
   * - Calibrate
     - 1
     - 0
     - 1
     - search
     - one comparator decision on each clock edge, code searched MSB first, with half
       an LSB more taken out of fb while rstb is low
   * - Release
     - 1
     - 1
     - 0
     - result
     - the reset switches fade out under a gate ramp for 50 us (ten clock edges)
   * - Record
     - 1
     - 1
     - 0
     - result
     - done high, the switch gates snapped off, the channel amplifies

The system raises en once vdd has been in range for 50 us, the bias start-up bound.
en is taken on the first clock edge of either polarity and confirmed on the next edge,
half a period later, which we call edge 0. From there the logic acts on every clock
edge, rising and falling, 5 us apart at 100 kHz.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Edge
     - Event
   * - 0 to 5
     - the comparator decides one bit after each edge, MSB first, so the six decisions
       take 30 us and the gain stage has the 5 us half period to settle after each code
       change
   * - 6
     - the last bit is registered, cmp_en falls, rstb rises and the release starts
   * - 16
     - done rises, ten edges (50 us) after rstb, and snaps the switch gates off

Edge 0 comes 5 to 10 us after en, depending on the phase of en within the clock period,
so calibration ends within the specification's 100 us at every phase. The results table
gives the worst enable-to-done time over the benches' samples. Lowering en closes the
reset switches within nanoseconds and returns every output of the logic to idle,
whatever the state, and the next enable calibrates again from the start.

Electrical characteristics
--------------------------

The corners are tt (1.80 V, 27 C), slow_cold (ss, 1.62 V, 0 C, resistors and capacitors
high) and fast_hot (ff, 1.98 V, 70 C, low). Each input is driven from 20 kOhm through
5 pF of pad and wiring capacitance to ground, out carries 2 pF, and vpr is 0.85 V. The
5 pF pads are a condition of the trimmed-error figures: they band-limit the sources'
thermal noise that the release freezes onto the islands, and a channel with less
capacitance on its inputs freezes more of it.

Every figure below comes from one run of ``signoff run signoff/mekspikefront.toml`` (the
run that ``make test`` makes), except the preamp core's own noise and area, which come
from ``signoff run signoff/preamp.toml``. The sentence above the table names both runs,
and ``python3 sweeps/results_tables.py`` writes the table from their folders. The View
column names the netlist. "Extracted core" figures simulate the drawn preamp core with
its coupling capacitances and the other blocks as schematics with junction areas and
estimated wire loads. "Schematic" figures come from benches that hold no preamp.
"Model" figures come from the behavioural model that the ``model`` bench fits at each
corner in the same run.

Note that signoff words every row of the channel configuration "on the schematic", also
where the preamp is extracted. It adds those words to a row whenever its bench runs any
of its cells from the schematic, and in this configuration only the preamp has a
layout, while the bias, gain stage, trim DAC and comparator are still schematics. The
run folder's ``cells.spice`` of each bench shows what was simulated (its preamp reads
"preamp, extracted by Magic"), and the View column is read from it.

.. begin generated table electrical

Generated by ``python3 sweeps/results_tables.py`` from ``signoff run signoff/mekspikefront.toml`` of 2026-12-25 22:52 UTC (SIGNOFF PASS); ``signoff run signoff/preamp.toml`` of 2026-12-25 22:52 UTC (SIGNOFF PASS), with inputs as in commit 57954cc. The table's figures are changed in the script's figure list, never here.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 12 12 12

   * - Parameter
     - Limit
     - View
     - tt
     - slow_cold
     - fast_hot
   * - Gain at 1 kHz, ``.ac``
     - 64.5 to 67.5 dB
     - extracted core
     - 65.69 dB
     - 65.69 dB
     - 65.67 dB
   * - Gain at 1 kHz, model
     - reported
     - model
     - 65.70 dB
     - 65.75 dB
     - 65.67 dB
   * - Model against transistors, 1 kHz gain
     - at most 0.5 dB
     - model
     - 0.009 dB
     - 0.057 dB
     - 0.003 dB
   * - Low -3 dB corner, vpr = 0.85 V
     - at most 10 Hz
     - extracted core
     - 2.17 Hz (gmin 1e-12 bound)
     - 1.90 Hz (gmin 1e-12 bound)
     - 3.90 Hz
   * - Low corner from the islands' own conductance
     - reported
     - model
     - 0.023 Hz
     - 0.00051 Hz
     - 3.9 Hz
   * - Time for a 50 mV release error to fall to 1 mV at out
     - reported
     - model
     - 26.5 s
     - 1.21e+03 s
     - 0.156 s
   * - High -3 dB corner
     - at least 10 kHz
     - extracted core
     - 14.0 kHz
     - 11.6 kHz
     - 17.2 kHz
   * - High -3 dB corner, model
     - reported
     - model
     - 14.4 kHz
     - 12.0 kHz
     - 17.4 kHz
   * - Input noise, 10 Hz to 10 kHz, sources included
     - at most 4 uVrms
     - extracted core
     - 3.40 uVrms
     - 3.29 uVrms
     - 3.57 uVrms
   * - Input noise of the preamp core alone
     - at most 4 uVrms
     - extracted core
     - 3.39 uVrms
     - 3.28 uVrms
     - 3.57 uVrms
   * - Input noise, model
     - reported
     - model
     - 3.43 uVrms
     - 3.31 uVrms
     - 3.79 uVrms
   * - PSRR at 50 Hz
     - reported
     - extracted core
     - 65.2 dB
     - 64.7 dB
     - 64.3 dB
   * - CMRR at 50 Hz, worst of 8 (stretch)
     - at least 60 dB
     - extracted core
     - 58.0 dB (missed)
     -
     -
   * - Output error after trim, worst of 8
     - at most 50 mV
     - extracted core
     - 26.1 mV
     - 24.6 mV
     - 21.9 mV
   * - Output error before trim, code 32, worst of 8
     - reported
     - extracted core
     - 27.8 mV
     - 32.9 mV
     - 33.5 mV
   * - Enable to done, 100 kHz clock, worst of 8
     - at most 100 us
     - extracted core
     - 89.0 us
     - 89.0 us
     - 89.0 us
   * - Release, rstb to done, shortest of 8
     - reported
     - extracted core
     - 50.0 us
     - 50.0 us
     - 50.0 us
   * - Feedback switch at done, lowest of 8
     - reported
     - extracted core
     - 62 MOhm
     - 42 MOhm
     - 107 MOhm
   * - Search residue at the final code, worst of 8
     - reported
     - extracted core
     - 2.6 mV
     - -2.4 mV
     - -6.4 mV
   * - Trimmed error, model, mean (nominal decks, no mismatch)
     - reported
     - model
     - -4.4 mV
     - -3.8 mV
     - 3.8 mV
   * - Trimmed error, model, sigma (nominal decks, no mismatch)
     - reported
     - model
     - 9.3 mV
     - 9.2 mV
     - 9.5 mV
   * - Trim step at out
     - reported
     - model
     - 7.95 mV
     - 7.08 mV
     - 9.33 mV
   * - Comparator offset, nominal
     - reported
     - schematic
     - -0.00 mV
     - -0.00 mV
     - -0.00 mV
   * - Comparator pair, Vds - Vdsat
     - reported
     - schematic
     - 474 mV
     - 418 mV
     - 443 mV
   * - Comparator tail node, the pair's common source
     - reported
     - schematic
     - 298 mV
     - 206 mV
     - 398 mV
   * - Comparator tail current source, Vds - Vdsat
     - reported
     - schematic
     - 183 mV
     - 111 mV
     - 247 mV
   * - Comparator nodes above vdd over a strobe, highest
     - at most 100 mV
     - schematic
     - 65 mV
     - 42 mV
     - 65 mV
   * - Comparator nodes below vss over a strobe, lowest
     - at most 100 mV
     - schematic
     - 60 mV
     - 49 mV
     - 69 mV
   * - Supply power while recording
     - at most 90 uW
     - extracted core
     - 58.4 uW
     -
     -
   * - Gain at 1 kHz, calibrated transient
     - 64.5 to 67.5 dB
     - extracted core
     - 65.69 dB
     - 65.70 dB
     - 65.66 dB
   * - Settled drift of out from the reset point at code 32, worst of 8
     - at most 10 mV
     - extracted core
     - 0.20 mV
     - 0.21 mV
     - 0.21 mV
   * - out - vmid 30 ms after a 5 mVpp burst
     - reported
     - extracted core
     - -5.3 mV
     - -8.9 mV
     - 115.6 mV
   * - out - vmid 1 s after a 5 mVpp burst
     - reported
     - extracted core
     - -13.5 mV
     - -9.5 mV
     - -20.0 mV
   * - Shift by the burst at 30 ms, against no burst
     - reported
     - extracted core
     - 8.2 mV
     - 0.2 mV
     - 135.7 mV
   * - Shift by the burst at 1 s, against no burst
     - reported
     - extracted core
     - -0.3 mV
     - 0.1 mV
     - -0.0 mV
   * - Preamp phase margin, worst of recording and reset
     - at least 45 deg
     - extracted core
     - 65.3 deg
     - 82.4 deg
     - 61.9 deg
   * - Preamp margin over the release, worst, 20 kOhm sources
     - reported
     - extracted core
     - 25.2 deg
     - 26.8 deg
     - 23.0 deg
   * - Preamp margin over the release, worst, 5 kOhm sources
     - reported
     - extracted core
     - 17.9 deg
     - 20.0 deg
     - 14.9 deg
   * - Ringing after a step in the release, to 1 % (stretch)
     - at most 5 us
     - extracted core
     - 55.9 us (missed)
     - 72.3 us (missed)
     - 43.9 us (missed)
   * - Gain stage phase margin, 2 pF
     - at least 45 deg
     - schematic
     - 75.7 deg
     - 79.0 deg
     - 71.1 deg
   * - Gain stage closed-loop corner
     - reported
     - schematic
     - 306 kHz
     - 220 kHz
     - 442 kHz
   * - Gain stage input pair, Vds - Vdsat
     - reported
     - schematic
     - 82 mV
     - 71 mV
     - 92 mV
   * - Gain stage tail, Vds - Vdsat
     - reported
     - schematic
     - 153 mV
     - 78 mV
     - 221 mV
   * - Bias start-up after the supply ramp
     - at most 50 us
     - extracted core
     - 0.000 us
     - 0.090 us
     - 0.000 us
   * - Area of the preamp core
     - reported
     - drawn layout
     - 128,608 um2
     -
     -

.. end generated table electrical

Notes on the table:

- The ``.ac`` low corner is an upper bound wherever the table marks it as the gmin
  1e-12 bound, because the operating point did not converge at a lower gmin there and
  gmin only adds conductance across the islands. The model bench drives every node of
  one preamp side, steps gmin down to 1e-20, and takes the islands' own conductance,
  which gives the model's low corner. Where the junction leakage dominates, both agree.
  The time for a release error to decay follows from the same conductance.
- The model adds the islands' own 4kTG noise, which ``.noise`` on the transistors does
  not show, so the model can read higher than the transistors where the islands'
  conductance is large (fast_hot).
- The noise efficiency factor follows from the table's tt figures. The amplifier's own
  noise is the input noise less the two sources' 2.57 uVrms in squares, taken with the
  whole channel's supply current (the power over 1.8 V) over 9.99 kHz at 27 C. For
  example, the sign-off run of the previous landing gave 3.40 uVrms and 58.3 uW at tt
  (extracted core), which is 2.22 uVrms of own noise, 32.4 uA and a factor of 4.9.
- CMRR without mismatch is far higher, so the table gives the mismatch run at tt only.
- PSRR is the differential gain over the gain from vdd to out, with vmid held by the
  ADC. On the schematic it was about 10 dB higher at tt in the previous landing's runs,
  so the drawn core loses about 10 dB. The path has not been found yet.
- The trimmed-error rows of the transient carry the sources' thermal noise as seeded
  random sources, and the kit's devices are silent in transient. The model's rows add
  the device noise (the feedback switch's kT/C2 and the OTA's noise frozen at the
  release) to the terms of nominal decks, as described under Calibration below. Their
  sigma holds no mismatch, so a mismatch run spreads wider.
- The comparator's offset in the table is the nominal one, without mismatch. Its input
  noise is estimated from ``.noise`` at its input pair's gates while it evaluates,
  because it is clocked (``model`` bench, ``comparator_noise_uvrms``). Noise can only
  turn a decision taken near that trial's threshold, so it moves the final code by one
  step at most.
- The release sweep of ``stab_preamp`` holds the reset switches' gate at DC values from
  fully on to off. Its worst margins lie where the switch is between about 0.5 and
  10 MOhm, which the gate ramp passes within about the first 9 us of the release. The
  stability row covers recording and reset only, so these margins are reported.
  ``release_step`` holds the gate at the worst point, steps the input by 20 uV, and
  gives the time until ``pre`` stays within 1 % of its final value. The ringing lasts
  far longer than the 5 us aim, and the sign-off keeps it as an open item.
- The preamp phase margin row comes from ``stab_preamp``, whose inputs carry the 5 pF
  pads of the other figures.
- The feedback switch's resistance at done is aimed at 100 MOhm. It falls short at tt
  and slow_cold, and the sign-off keeps that as an open item. A faster gate ramp clears
  it but moves the error after trim much further (see the failure notes).
- Headroom figures are Vds - Vdsat of the named device at the operating point. Vds comes
  from node voltages and Vdsat from the kit's device model, so those benches run the
  block as its schematic. The comparator's tail is a current source on ``vbn`` behind a
  switch, and the table gives its node (the pair's common source) with the source's
  own margin.
- The comparator's excursion rows take every node of the comparator over the strobes
  of its bench, the highest above ``vdd`` and the lowest below ``vss``.
- The leakage row compares the settled recording point with the reset point at code 32
  in each mismatch sample, with the DAC's half step added back, so it follows each
  sample's offset as well as the islands' junction leakage. Its bench places the kit's
  well diode at the drawn area on each pseudo-resistor well, which no extraction of the
  gdstk layout carries. The recovery rows follow a 5 mVpp differential burst of 1 ms while
  recording, and give out - vmid 30 ms and 1 s after it, alone and against the same
  run without the burst. At fast_hot the burst still shifts out by about 0.14 V 30 ms
  later, because the feedback island's junctions sit in wells on pre, which the swing
  drives, and the shift is gone 1 s later. A fast-settle control that holds the preamp
  in reset through such an input is not built yet.

Calibration
-----------

At each enable the search trims out toward the comparator's threshold. A bit is kept
while out is above the threshold, so a plain search ends 0 to 1 step above it. During
the search the trim DAC takes half an LSB more out of fb, which raises out by half a
step for every comparison, and rstb removes that current when the release starts. The
code that the search leaves therefore puts out within half a step of the threshold. The
release and its frozen noise then add their share. Once the switches are off, the
islands settle on their own DC paths over tens of milliseconds at fast_hot and seconds
at tt, and out moves from the trimmed point by the drift row of the results table. Every
junction of an island returns to its own side's reference, so that move is small.

The behavioural model predicts the trimmed error's mean and sigma at each corner from
these terms, each taken at out. ``python3 -m model.trimmed --corner fast_hot`` prints
them for one corner from ``model/params``, and the ``model`` bench prints the same in
every sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Term
     - Mean and sigma
     - Source
   * - Search residue
     - 0, step / sqrt(12)
     - uniform within half a step, step from the DAC and gain stage decks
   * - Release residue
     - as simulated, no sigma
     - noiseless release of the nominal channel, ``rstb`` and ``done`` 50 us apart
   * - Sources' noise, frozen
     - 0, calculated
     - the feedback island's sample at ``done``
   * - Comparator offset
     - as simulated, no sigma
     - the nominal comparator's trip point
   * - Feedback switch kT/C2
     - 0, calculated
     - C2 and the gain stage's gain
   * - OTA noise, frozen and in a 190 us mean
     - 0, calculated
     - the OTA's input noise from the preamp's ``.noise``
   * - Settled drift from the trimmed point
     - the drift, no sigma, once settled only
     - the leakage bench on the nominal channel; its spread over mismatch is the
       leakage row's

The noise is frozen when ``done`` snaps the feedback switch off. Up to then the loop
makes the feedback island follow the input-referred noise up to
f_c = sqrt(GBW / (2 pi R C)), with R the switch at ``done`` and C the island as the
loop sees it. The calibrate bench stops the sources' noise 3 us after ``done`` and
averages out once it has settled, so the sources' term is that sample alone, S (pi/2) f_c
at the input for white noise of density S, times the channel's gain. The OTA's noise
goes on after ``done`` in silicon, and its 1/f would make a sample alone grow without
bound, so its term is the sample against the 190 us mean that follows. The two see
separate stretches of time, so for white noise their variances add,
S ((pi/2) f_c + 1/(2 x 190 us)), and slow noise common to both cancels. The first four terms are what a calibrate transient shows, and
the model prints them apart (``trimmed_transient_*``) for a comparison with a mismatch
run. Every deck of the model is nominal, so the mismatch of the switches' charge and of
the comparator's pair is in no term, and a mismatch run spreads wider by that much.
The model's own README lists the parameters.

.. image:: plots/calibration.png
   :alt: out - vmid, the trim code, en, rstb, done and the switch gate during calibration

The plot is one extracted calibrate run at tt with the sources' noise (seed 1,
``make plots``), from the supply ramp to the end of the calibrate window. The sources'
noise runs from 7 us before rstb to 3 us after done.

Frequency response and noise
----------------------------

.. image:: plots/gain_phase.png
   :alt: channel gain and phase against frequency at tt, slow_cold and fast_hot

.. image:: plots/noise_density.png
   :alt: input-referred noise density at tt, slow_cold and fast_hot

The solid lines are the whole channel's ``.ac`` and ``.noise`` on the transistors at
gmin 1e-12, from the model bench's runs at the three corners (``make model-params``,
then ``make plots``). The dashed lines are the model. Below a few hertz at tt and
slow_cold the transistor curves show gmin's corner, and the model shows the islands' own
one. At fast_hot the model's density rises below 100 Hz with the islands' 4kTG noise.

Low-frequency input
-------------------

Since the low corner lies far below 10 Hz at tt and slow_cold, a slow input passes at
the full gain. The model takes the gain stage's output as linear up to 0.1 V from either
rail, so the differential input below 10 Hz must stay within about +-0.4 mV at
vdd = 1.8 V to keep out linear. A 1 mV peak-to-peak local field potential exceeds that
(design review case M1).

The 60 s spike record (``make spike-record``) runs the model at tt, sampled at 40 kHz,
with seed 1. It holds 240 biphasic spikes of 50 to 500 uV at random times, a 1 mV
peak-to-peak field potential of five tones from 1.3 to 8.3 Hz, 10 mV of 50 Hz in common
mode through the CMRR of the model's parameters at tt, a 50 mV electrode offset, and
the model's noise. Spikes are detected in 300 Hz to 5 kHz at five times the
median-estimated sigma. The figures below come from ``make spike-record`` on the
committed parameters, whose CMRR at tt is the nominal channel's 59.9 dB from the model
bench. The 50 Hz tone lies outside the detection band, so the CMRR barely moves them.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure (model, tt)
     - Result
   * - Spikes planted, detected, false detections
     - 240, 239, 0
   * - Detection threshold, input-referred
     - 11.6 uV
   * - Spikes whose trough reached a rail
     - 67
   * - Amplitude error of the other 172, mean and worst
     - -1.8 uV, -15.8 uV
   * - Time with out at a rail
     - 2.6 %
   * - Noise in 300 Hz to 5 kHz, input-referred
     - 2.44 uVrms

.. image:: plots/spike_record.png
   :alt: one second of the spike record at the input and the output, and the output spectrum

Calibration logic
-----------------

The ``logic`` bench checks cal_sar in Icarus Verilog in two parts. A cocotb bench closes
the loop around the model's trim search at tt, slow_cold and fast_hot: the timing of
every output change against the timing above, the final code against the model's
search, the residue within half a step, the idle return when en falls during the search
or the release, and en pulses shorter than a clock period. A reset test starts from
unknown inputs and counts unknown outputs after en falls. The README of ``tb`` lists the
cases.

The stock OpenROAD flow (``make flow``) takes cal_sar through synthesis, placement,
clock tree and routing on sky130hd. It repairs and times the slow Liberty corner (ss,
1.60 V, -40 C) and the fast one (ff, 1.95 V, -40 C), which bound the channel's corners,
with 5 % early and late derates on cells and nets. The platform has one extraction rule
set, so both flow corners use the same parasitics. The final GDS takes its cells from
the kit's own library GDS rather than the platform's copy, whose clkdlybuf4s15_1 fails
Magic's licon.8a (see the failure notes), and the violation count includes KLayout's and
Magic's DRC of it.

.. begin generated table logic

Generated by ``python3 sweeps/results_tables.py`` from ``signoff run signoff/mekspikefront.toml`` of 2026-12-25 22:52 UTC (SIGNOFF PASS), with inputs as in commit 57954cc. The table's figures are changed in the script's figure list, never here.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Parameter
     - Limit
     - View
     - Result
   * - Failed checks of the cocotb bench of cal_sar
     - 0
     - RTL
     - 0
   * - Unknown outputs after reset, Icarus
     - 0
     - RTL
     - 0
   * - Worst setup slack, slow and fast cells, 5 % derate
     - at least 0 ns
     - routed logic
     - 9.116 ns
   * - Worst hold slack, slow and fast cells, 5 % derate
     - at least 0 ns
     - routed logic
     - 0.262 ns
   * - Worst recovery slack of the asynchronous clear
     - reported
     - routed logic
     - 4998.829 ns
   * - Worst removal slack of the asynchronous clear
     - reported
     - routed logic
     - 4999.913 ns
   * - Routing, antenna and GDS DRC violations
     - 0
     - routed logic
     - 0
   * - Cells of the routed cal_sar
     - reported
     - routed logic
     - 160
   * - Cell area of the routed cal_sar
     - reported
     - routed logic
     - 1874 um2

.. end generated table logic

Layout
------

.. image:: plots/preamp_layout.png
   :alt: layout of the preamp core

The preamp core is drawn by ``layout/preamp.py``, and its area is in the results table.
``signoff run signoff/preamp.toml`` runs DRC in KLayout and Magic, LVS in netgen and the
extraction. Its DRC does not run the antenna rules ("antenna rules are not run" in the
report) and runs the density rules only on cells that set ``density = true``, which the
preamp core does not, so neither rule set has been checked on the core.
