.. ===========================================================================
.. datasheet.rst : class-G headphone driver channel datasheet
.. ===========================================================================

essgdrive class-G headphone driver channel
==========================================

1. Description
--------------

essgdrive is one channel of a headphone driver for a portable audio codec
on IHP SG13G2. It is an inverting amplifier with a gain of -1 on 10 kohm
rppd resistors around a three-stage amplifier whose output is split into a
low stage on +/-0.6 V and a high stage on +/-1.5 V. A differential pair
per polarity compares OUT with a switching point of +/-0.40 V (two thirds
of the low rail) and steers its 5 uA tail between the gates of the two
stages, so the load is carried from the low rails at small signals and from
the high rails at large ones with a smooth handover. At enable the channel
mutes its input, trims its own output offset with a 6-bit current DAC and
an offset comparator, and unmutes. A calibration sequencer in
sg13g2_stdcell runs the enable sequence from a 1 MHz clock.

Features:

* THD+N at 1 kHz, 10 mW into 32 ohm, -98.5 dB typical, at most -95.0 dB
  over the corners (extracted output core)
* 5.97 uVrms output noise, 20 Hz to 20 kHz
* output offset within +/-0.73 mV after the automatic trim over corners and
  mismatch
* 1.17 mW quiescent power, calibrated and unmuted
* stable into an open 1 nF load, with at least 54 deg in the inner loop

2. Block diagram
----------------

The channel is built as shown below. The sequencer's outputs reach the
analog blocks through level shifters (lsup), and the comparator's decision
returns through one (lsdown).

.. code-block:: text

                             Rf 10k
                +-------------/\/\/------------------------------+
                |                                                |
     IN o--/\/\/--[mute]--+-- (-) stage1 -- driver ==+== low stage (+/-VLV) ==+--o OUT
            Rin           |   (+) AGND         |     +== high stage (+/-VHV) =+
            10k to AGND --+-- trimdac          |           ^   ^              |
            while muted       ^ CODE          CM1    handover (+VSW, -VSW)    |
                              |                                               |
       CLK, EN o-- sequencer -+-- lsup -- MUTE, ENA, DRIVE, CMP_CLK comparator(OUT, AGND)
                     ^                                                        |
                     +------------------ lsdown <-----------------------------+

3. Pins
-------

The channel top (cell ``hpdrv``) has the pins below. Digital pins swing
between VNH and DVDD.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - IN
     - input
     - +/-1.3 V max
     - audio input, into Rin
   * - OUT
     - output
     - +/-1.3 V max
     - headphone output, 16 ohm or 32 ohm to AGND
   * - AGND
     - supply
     - 0 V
     - signal ground and comparator reference
   * - VPH, VNH
     - supply
     - +/-1.5 V +/-10 %
     - high rails, VPH biases the n-wells of the analog pMOS, VNH is the
       substrate
   * - VPL, VNL
     - supply
     - +/-0.6 V +/-10 %
     - low rails, sources of the low stage
   * - DVDD
     - supply
     - VNH + 1.2 V +/-10 %
     - sequencer rail, its VSS is VNH
   * - CLK
     - input
     - digital
     - 1 MHz sequencer clock
   * - EN
     - input
     - digital
     - enable, asynchronous, low resets the sequencer and powers the
       channel down
   * - READY
     - output
     - digital
     - calibrated and unmuted
   * - CODE[5:0]
     - output
     - digital
     - trim code in use

4. Electrical characteristics
-----------------------------

The table gives every row of the specification and of the project, with
the conditions in the parameter's name. The corners are tt (1.5 V and
0.6 V rails, 27 C), ss_cold (1.35 V and 0.54 V, -40 C) and ff_hot (1.65 V
and 0.66 V, 85 C), with the sequencer rail at 1.2 V +/-10 %, and ss_hot
(1.35 V, 85 C) for the low stage's drive. Min and max are taken over the
corners and, where a row has mismatch samples, over 30 samples at each
corner. Every figure comes from one run, the ``signoff run`` of
``.ci/run`` on a clean clone of commit da3ba30, started on 2026-12-23 at
22:02 UTC, whose figures are the same in every row as those of the run of
f2e5b35 that the README cites. Source names what was simulated:
"extracted core" is the channel on transistors with the output core
(outstage and handover) from its extracted layout and the other cells from
their schematics,
"schematic" has every cell from its schematic, "model" is the Verilog-A
model fitted at the same corner, and "drawn geometry" is the layout itself.
The table is written by ``meas/datasheet_table.py`` from that run's
figures.

.. include:: characteristics.rst

THD+N is the transient THD over two 1 kHz cycles after 0.5 ms of settling,
with the trim code applied as a pin, plus the output noise integrated from
.noise from 20 Hz to 20 kHz at the same corner. The noise of the clocked
comparator is not part of it: the comparator is powered down once READY
rises.

5. Typical performance curves
-----------------------------

5.1 THD+N against output power
   THD+N at 1 kHz into 16 ohm and 32 ohm from the model fitted at tt,
   ``doc/model_thdn_power.png``, made by ``make sweep-power``. The model
   agrees with the transistors within 0.31 dB at 10 mW into 32 ohm at tt
   (section 4). The curve's clipping point comes from the model's current
   limit and headroom, 24 mW into 16 ohm and 32 mW into 32 ohm at 1 %
   THD+N. Into 32 ohm the model clips at 1.39 V against the transistors'
   1.12 V, so that end of the curve is optimistic. Details and tables are in ``doc/model_sweeps.rst``.

   .. image:: model_thdn_power.png

5.2 THD against frequency
   THD from 20 Hz to 20 kHz at 1 mW and 10 mW into 32 ohm from the model,
   with one transistor run at 20 kHz and 10 mW beside it,
   ``doc/model_thd_frequency.png``, made by ``make sweep-frequency``. The
   model has no late handover (thesis "Class-G Headphones Amplifier",
   equation 36), so only transistor runs show it. The curve and its
   transistor point (-65.2 dB) were made on the circuit before the
   stability repairs. The CI run of section 4 gives -68.7 dB at tt,
   -65.8 dB at ss_cold and -72.5 dB at ff_hot at 20 kHz and 10 mW, against
   about -84 dB from the model. Below about 5 kHz the model gives
   -101.9 dB at 1 mW and -92 dB at 10 mW.

   .. image:: model_thd_frequency.png

5.3 Supply power against load power
   Class G against the same amplifier on the high rails alone, from the
   model at tt, ``doc/model_supply_power.png``, made by
   ``make sweep-supply`` on the circuit before the stability repairs, whose
   idle power was 1.04 mW against 1.17 mW now. Class G saves 41 % at idle (1.04 mW against
   1.77 mW), 52 to 57 % between 0.1 and 1 mW and 10 % at 10 mW into
   32 ohm. The model adds the whole output current to its idle current, so
   at the lowest levels it overstates both curves.

   .. image:: model_supply_power.png

5.4 Offset before and after trim
   Output offset of every mismatch sample of the trim bench before and
   after the search, 30 samples at each corner, ``doc/trim_offset.png``,
   made by ``python3 -m meas.datasheet_plots build/signoff/hpdrv`` in the
   folder of the CI run of section 4. Every corner's samples lie within
   -0.5 to 1.3 mV before trim and within -0.73 to 0.69 mV after it.

   .. image:: trim_offset.png

5.5 Enable and calibration
   The whole channel with its sequencer at tt (system bench): a 0.8 V
   1 kHz tone on IN from before EN, EN at 10 us, the trim search, READY and
   the tone at the output, ``doc/calibration.png``, from the same command
   and the CI run of section 4.

   .. image:: calibration.png

5.6 Layout of the output core
   Low and high output stages with their Miller capacitors (left) and the
   handover pairs (right), ``doc/core_layout.png``, written by
   ``layout/core.py`` (``make layout``).

   .. image:: core_layout.png

6. Enable and calibration timing
--------------------------------

EN is asynchronous. Its rise passes a two-stage synchroniser, and the
sequence then counts rising edges of CLK as in the table below (edge 1 is
the first rising edge after EN rises). The sequencer bench on the model
checks these edges for EN released at four phases of CLK and after EN
dropped in the wait and in the search.

.. list-table::
   :header-rows: 1

   * - Edge
     - Event
   * - 1, 2
     - synchroniser
   * - 3
     - ENA rises: bias and amplifier start, input muted, output stage held
       at idle (high devices off, low gates on idle replicas, V1 on a
       replica)
   * - 75
     - DRIVE rises and releases the output stage, 72 cycles after ENA
   * - 99
     - trial of bit 5, then 8 cycles a bit: trial, 6 cycles of
       settling, one cycle of comparator clock, decision
   * - 147
     - last decision, MUTE falls, the comparator powers down, READY rises

At 1 MHz READY rises 146 to 147 us after EN, as the phase of EN against
CLK allows. EN falling at any time returns the sequencer to reset at once
(ENA, DRIVE and READY low, MUTE high, CODE = 32), and a new rise runs the
whole sequence again.

7. Application information
--------------------------

7.1 Rails
   The n-wells of every analog pMOS sit at VPH and the substrate at VNH,
   so VPL must never rise above VPH and VNL never fall below VNH, or the
   low stage's junctions conduct. The system bench ramps all five rails
   together in 2 us with EN low, and the start-up bench ramps VPH, VNH and
   DVDD over 10 us and raises EN 20 us later. Other orders were not
   simulated. Hold EN low until every rail is within its range.

7.2 Power-down
   With EN low the sequencer is in reset, the bias and the amplifier are
   off and the vswitch dividers are cut. The system bench reads the draw
   of all rails with EN low, from 6 to 9.5 us with the rails up since 2 us:
   0.025 uW at tt, 0.015 uW at ss_cold and 0.149 uW at ff_hot (same run).

7.3 Load
   The channel drives 16 ohm and 32 ohm headphones to AGND. Into 16 ohm
   the output follows -IN within 1 % up to 0.86 V at tt, 0.71 V at
   ss_cold and 0.89 V at ff_hot (clip bench, same run). An open load of
   200 pF keeps at least 55 degrees of phase margin. The low rails come
   from step-down converters that cannot sink current, and no current flows
   back into them, also at clipping.

7.4 Stereo use
   Two channels whose loads share one ground return cross-talk through
   that return. With 0.1 ohm shared by two 32 ohm earpieces, one channel at
   10 mW and the other's input at AGND, the crosstalk across the earpieces
   is -50.1 dB at 1 kHz and at 10 kHz, the return's divider 20 log(0.1 /
   32.1). It scales with the return resistance. From two channel models on
   the tt card (``make sweep-stereo``). The model has ideal rails, so
   coupling through the supplies, substrate or package is not in it.

8. Unmet items
--------------

The items below are not met, or were not run, and are stated here so that
an integrator can design around them.

* THD at 20 kHz and 10 mW into 32 ohm is -68.7 dB at tt and -65.8 dB at
  ss_cold against -70 dB (-72.5 dB at ff_hot). The handover current and the
  driver's gate-node currents move it between the corners, and no setting
  tried meets all three. It is listed in ``signoff/pending``.
* Both figures (the largest output from EN to READY, and from ENA to 30 us
  after DRIVE) leave out a step of a few nanoseconds at the DRIVE release.
  On the simulator's own time points, with DRIVE through its level
  shifter, OUT goes beyond 25 mV there at tt, ss_cold and ff_hot, so both
  rows are missed in that case.
* The level shifters have no defined state while the supplies ramp: with
  DVDD - VNH below a threshold no latch has a pull-down on, and ENA, DRIVE,
  MUTE and the comparator clock went high for up to 0.55 us of a ramp in
  one trim run. Holding EN low does not prevent it.
* The model is fitted at one corner and load at a time, and its handover
  has no dynamics, so its THD above 5 kHz is optimistic.
* The sequencer's own supply current is not in the quiescent power, since
  the logic runs in d_cosim.
