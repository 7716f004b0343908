mekspikefront datasheet
=======================

mekspikefront is one low-noise recording channel for an implantable nerve-bridging chip,
in SKY130 on 1.8 V devices. The electrode and its reference enter through 20.6 pF input
capacitors into a capacitive-feedback preamp with a gain of 100. A DC-coupled gain stage
of about 19.3 follows and drives the chip's ADC with an output centred on the ADC's
mid-supply reference. At every enable a 6-bit successive-approximation search trims the
output offset with a current DAC at the gain stage's summing node, reading a StrongARM
comparator against mid-supply. A beta multiplier with start-up biases every block.

.. code-block:: text

               rsrc                 pre                              out
    inp  ----/\/\---+--C1--+-----------+   +------------+          +----> ADC, 2 pF
                           | preamp    +---+ gain_stage +----+-----+
    inn  ----/\/\---+--C1--+ x100      |   | x19.3      |    |     |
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
     - vmid + 2000 x (inp - inn) over the band, into up to 2 pF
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
     - one comparator decision on each clock edge, code searched MSB first
   * - Release
     - 1
     - 1
     - 0
     - result
     - the reset switches fade out under a gate ramp for 25 us
   * - Record
     - 1
     - 1
     - 0
     - result
     - done high, the switch gates snapped off, the channel amplifies

The system raises en once vdd has been in range for 50 us, the bias start-up bound.
en is taken on the first clock edge of either polarity and confirmed half a period
later. Six decisions on alternate edges then take 30 us, the release 25 us more, and
done rises on the falling edge that ends the release. From en to done this is 85 to
95 us at 100 kHz, depending on the phase of en, and 89.0 us in the benches. Lowering en
closes the reset switches within nanoseconds and returns every output of the logic to
idle, whatever the state. The next enable calibrates again from the start.

Electrical characteristics
--------------------------

The figures come from three kinds of run, and the Source column names the view.
"Extracted" figures simulate the drawn preamp core with its coupling capacitances and
the other blocks as schematics with junction areas and estimated wire loads, in
``signoff run signoff/mekspikefront.toml``, the run that ``make test`` makes. "Model"
figures come from the behavioural model fitted at each corner by the ``model`` bench
(``make model-params``). "Calculated" figures are worked from printed figures and say
how. The corners are tt (1.80 V, 27 C), slow_cold (ss, 1.62 V, 0 C, resistors and
capacitors high) and fast_hot (ff, 1.98 V, 70 C, low). Each input is driven from
20 kOhm with 5 pF of pad capacitance, out carries 2 pF, and vpr is 0.85 V.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 11 11 11

   * - Parameter
     - Limit
     - Source
     - tt
     - slow_cold
     - fast_hot
   * - Gain at 1 kHz, dB
     - 64.5 to 67.5
     - extracted
     - 65.71
     - 65.71
     - 65.69
   * -
     -
     - model
     - 65.74
     - 65.80
     - 65.72
   * - Model against transistors at 1 kHz, dB
     - at most 0.5
     - model
     - 0.033
     - 0.089
     - 0.025
   * - Low -3 dB corner, ``.ac`` at gmin 1e-12, Hz
     - at most 10
     - extracted
     - 1.81 (bound)
     - 1.58 (bound)
     - 2.75
   * - Low -3 dB corner from the islands' own conductance, Hz
     -
     - model
     - 0.016
     - 0.0020
     - 2.75
   * - Time for a 50 mV release error to fall to 1 mV at out
     -
     - model
     - 38 s
     - 5.0 min
     - 0.22 s
   * - High -3 dB corner, kHz
     - at least 10
     - extracted
     - 13.97
     - 11.56
     - 17.07
   * -
     -
     - model
     - 14.4
     - 12.0
     - 17.3
   * - Input noise, 10 Hz to 10 kHz, sources included, uVrms
     - at most 4
     - extracted
     - 3.40
     - 3.29
     - 3.57
   * -
     -
     - model
     - 3.43
     - 3.31
     - 3.73
   * - Input noise density at 1 kHz and 10 kHz, nV/rtHz
     -
     - extracted
     - 35.5, 31.5
     - 34.3, 30.3
     - 37.3, 33.3
   * - Noise efficiency factor, whole channel
     -
     - calculated
     - 4.9
     -
     -
   * - CMRR at 50 Hz and 1 kHz, worst of 8 mismatch samples, dB
     - 60 (stretch)
     - extracted
     - 58.1, 58.1
     -
     -
   * - PSRR at 50 Hz and 1 kHz, dB
     -
     - extracted
     - 65.1, 65.1
     - 64.6, 64.6
     - 64.2, 64.2
   * - Trim step at out, mV
     -
     - model
     - 7.95
     - 7.08
     - 9.33
   * - Output error before trim, code 32, worst of 8, mV
     - reported
     - extracted
     - 36.4
     - 32.8
     - 42.3
   * - Output error after trim, worst of 8, mV
     - at most 50
     - extracted
     - 12.9
     - 19.0
     - 27.5
   * - Device noise frozen at the release, at out, mVrms
     -
     - calculated
     - 6.5
     - 4.5
     - 7.4
   * - Enable to done, us
     - at most 100
     - extracted
     - 89.0
     - 89.0
     - 89.0
   * - Supply power while recording, uW
     - at most 90
     - extracted
     - 58.3
     -
     -
   * - Preamp phase margin, worst of recording and reset, deg
     - at least 45
     - extracted
     - 79.2
     - 76.5
     - 75.2
   * - Gain stage phase margin with 2 pF, deg
     - at least 45
     - schematic
     - 75.7
     - 79.0
     - 71.1
   * - Area of the preamp core, um2
     - reported
     - layout
     - 114,570
     -
     -
   * - Area of the routed cal_sar, um2
     - reported
     - flow
     - 862
     -
     -

Notes on the table:

- The ``.ac`` low corner at tt and slow_cold is an upper bound, because the operating
  point needs gmin 1e-12 there and gmin adds conductance across the islands. The model
  bench drives every node of one preamp side, steps gmin down to 1e-20, and takes the
  islands' own conductance (22.2 fS, 3.2 fS and 3.4 pS on the feedback island). At
  fast_hot the junction leakage dominates and both agree.
- The model adds the islands' own 4kTG noise, which ``.noise`` on the transistors does
  not show. That is why the model reads 3.73 uVrms at fast_hot against 3.57 uVrms.
- The noise efficiency factor takes the amplifier's own noise, 2.22 uVrms (the
  3.40 uVrms total less the two sources' 2.57 uVrms in squares), and the whole channel's
  supply current of 32.4 uA from the power figure, over 9.99 kHz at 27 C. The preamp
  alone draws 26 uA by design, which would give 4.4.
- CMRR without mismatch is far higher, so the table gives the 8-sample run at tt only.
  Over those samples it ranges from 58.1 to 61.2 dB at 50 Hz. The 32-sample run of
  ``make mismatch`` gave a mean of 59.7 dB and a worst of 58.1 dB at 50 Hz.
- PSRR is the differential gain over the gain from vdd to out, with vmid held by the
  ADC. On the schematic it is 74.9 dB at tt, so the drawn core loses about 10 dB. The
  supply reaches ``pre`` at 17 mV/V on the schematic. In one trial on the schematic at
  tt, with the electrode switch widened to the feedback switch's size, it moved by only
  0.4 dB, so the switches' unequal overlap is not the path. The path has not been found
  yet.
- The device noise frozen at the release is calculated in the preamp note (the switch's
  kT/C2 and the OTA's noise sampled at the freeze), because the kit's devices are silent
  in transient. The error-after-trim figures carry the sources' noise as seeded random
  sources but not this term. Added in squares to the 32-sample spread at fast_hot
  (+15.3 mV mean, 15.6 mV sigma), it puts about 2 % of power-ups at fast_hot above
  50 mV by a normal fit.
- The comparator's input noise is estimated from ``.noise`` at its input pair's gates
  while it evaluates, because it is clocked: 86, 78 and 99 uVrms at the three corners
  (model bench). Noise can only turn a decision taken near that trial's threshold, so
  it moves the final code by one step at most.

Calibration
-----------

At each enable the search trims out to between 0 and one step above vmid at the
comparator's threshold, then the release and its frozen noise add their share. Without
mismatch the channel sits 13.4, 9.0 and 20.1 mV below vmid at code 32 (model bench,
nominal), and the model's search ends on codes 30, 30 and 29 with 2.5, 5.2 and 7.9 mV
left. The DAC's zero-current code is 31.06, 31.25 and 30.87, close to the 31.5 of the
offset-binary design, and its seven measured codes lie on one line.

.. image:: plots/calibration.png
   :alt: out - vmid, the trim code, en, rstb, done and the switch gate during calibration

The plot is one extracted calibrate run at tt with the sources' noise (seed 1,
``make plots``). The search decides codes 32, 16, 24, 28, 30 and 31 and ends on 30.
The ramp on the switch gate then fades the reset switches out, and done snaps them off
89 us after en. The mean of out - vmid over the 190 us after done is -2.6 mV.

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
mode through 58.1 dB of CMRR (the extracted worst of 8 at tt), a 50 mV electrode offset,
and the model's noise. Spikes are detected in 300 Hz to 5 kHz at five times the
median-estimated sigma.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure (model, tt)
     - Result
   * - Spikes planted, detected, false detections
     - 240, 239, 0
   * - Detection threshold, input-referred
     - 11.7 uV
   * - Spikes whose trough reached a rail
     - 67
   * - Amplitude error of the other 172, mean and worst
     - -1.8 uV, -15.9 uV
   * - Time with out at a rail
     - 2.6 %
   * - Noise in 300 Hz to 5 kHz, input-referred
     - 2.44 uVrms

.. image:: plots/spike_record.png
   :alt: one second of the spike record at the input and the output, and the output spectrum

Calibration logic
-----------------

cal_sar holds 19 flip-flops. The ``logic`` bench checks it in Icarus Verilog in two
parts. A cocotb bench closes the loop around the model's trim search at tt, slow_cold
and fast_hot with 43 cases each: the timing of every output change against the timing
table, the final code against the model's search, the residue between 0 and +1 step,
the idle return when en falls during the search or the release, and en pulses shorter
than a clock period. A reset test starts from unknown inputs and counts unknown outputs
after en falls. It runs 939 checks with no failure and no unknown output.
``tb/README.md`` lists the cases.

The stock OpenROAD flow (``make flow``) takes cal_sar through synthesis, placement,
clock tree and routing on sky130hd in 120 s (``signoff sim signoff/mekspikefront.toml
flow``, whose whole bench took 148 s). It repairs and times the slow Liberty corner
(ss, 1.60 V, -40 C) and the fast one (ff, 1.95 V, -40 C), which bound the channel's
corners, with 5 % early and late derates on cells and nets.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure (routed layout, extracted)
     - Limit
     - Result
   * - Worst setup slack, ns
     - at least 0
     - 9.18
   * - Worst hold slack, ns
     - at least 0
     - 0.155
   * - Hold slack of the cmp read, no credit for the comparator, ns
     -
     - 0.296
   * - Routing and antenna violations, and DRC boxes of the GDS in KLayout and Magic
     - 0
     - 0, 0, 0, 0
   * - Cells, of which hold buffers
     -
     - 59, 11

The worst setup slack is the 10 ns bound on en to the clear pins, and the worst hold is
a removal check at the fast corner. cal_sar reads ``cmp`` on the rising edge that lowers
``cmp_en``. The comparator clears ``cmp`` only 1.34 ns after ``cmp_en`` falls at
fast_hot (model bench), so the real margin of that read is at least 1.6 ns (design
review case L1). The platform has one extraction rule set, so both flow corners use
the same parasitics. The final GDS takes its cells from the kit's own library GDS
rather than the platform's copy, whose clkdlybuf4s15_1 fails Magic's licon.8a (see
the failure notes), and the violation count includes KLayout's and Magic's DRC of it.

Layout
------

.. image:: plots/preamp_layout.png
   :alt: layout of the preamp core

The preamp core is drawn by ``layout/preamp.py`` in 114,570 um2. It passes DRC in
KLayout and Magic and matches its schematic in netgen (``signoff run
signoff/preamp.toml``).
