.. ===========================================================================
.. design_review.rst : faults found in the plan and their cover
.. ===========================================================================

Design review
=============

1. Findings
-----------

The plan was worked through by hand with concrete cases at the worst corner
before any circuit was drawn. Each finding below names its failing case, how
serious it is, what was changed and which bench or run covers it. Cases marked
*open* are not yet covered by a passing run; they stay on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - OUT held at +0.6 V with 200 pF and no resistive load. The high pMOS and
       the low nMOS conduct together, and a class-AB loop per stage sets
       neither, so only the feedback current flows and gm3 falls below what
       nested Miller needs.
     - serious
     - One class-AB control ahead of the low/high split holds the smaller of
       the summed pull-up and pull-down currents at idle. The conducting pair
       carries 0.2 to 0.6 mA.
     - loop bench at vhold = 0 and +/-0.6 V, 16 ohm and 200 pF, printing
       ``iactive_ma``
   * - R2
     - 16 ohm at OUT = 0. gm3 RL is only 0.2 to 0.4, so the second pole drops
       to gm2 gm3 RL / ((1 + gm3 RL) CM2 + CP), below the loop crossover at
       the fast and hot corner.
     - serious
     - gm2 near 450 uS and CM2 of 2 to 2.5 pF per device. A larger CM1 is
       the fallback.
     - rows ``phase_margin_16ohm`` and ``phase_margin_200pf`` at every corner
   * - R3
     - Calibration at ss and -40 C with the lsdown pMOS in a VPH well. The
       back bias adds about 0.5 V to its threshold, CMP never rises and the
       code runs to an end.
     - serious
     - Every pMOS on the sequencer rail sits in a DVDD well. lsdown settles
       within 100 ns at ss and -40 C.
     - system bench with the real comparator, lsdown and sequencer
   * - R4
     - A bias that just meets its start-up row is still settling when the
       first decision is taken, and the MSB is never revisited.
     - serious
     - Synchronised release of EN, then a 96-cycle wait before the search.
     - rows ``calibration_time`` and ``function``
   * - R5
     - An inverted CMP drives the code to 0 or 63 while the time, gain and
       power rows still pass.
     - serious
     - The system bench gives ``t_ready_us`` only when the offset after READY
       is within +/-2 mV, and prints ``offset_mv`` and ``code``.
     - rows ``calibration_time``, ``function_tt`` and ``function``
   * - R6
     - Flicker noise of small hv pMOS input devices, the sinks and the trim
       DAC together exceed 12 uVrms.
     - serious
     - Input devices near 1500 um2, sinks of at least 300 um2 with
       gm(sink)/gm1 at most 0.5. Noise budgeted per device at 8 uVrms.
     - row ``output_noise``, with the noise bench's share for each group
   * - R7
     - Clearing a bit when OUT > 0 truncates, so the residue lies in
       (-1 LSB, 0].
     - minor
     - A half unit lowers OUT while muted, so the search rounds. The fixed
       source is 32 units.
     - row ``offset_trimmed``
   * - R8
     - A PTAT unit current alone gives an LSB of 0.39 mV and a range of
       +/-12.3 mV at -40 C.
     - minor
     - The DAC unit is a PTAT current plus a VGS/R current in a matched rppd.
     - trim bench prints ``lsb_mv`` at every corner
   * - R9
     - IHO of 5 uA is too slow to turn a low device off above about 10 kHz at
       0.8 V peak.
     - minor
     - IHO = 10 uA per pair.
     - transistor run at 20 kHz, 10 mW into 32 ohm (not yet run, open)
   * - R10
     - EN released inside a flip-flop's recovery window can start the state
       machine in a wrong state.
     - minor
     - Two-flip-flop reset synchroniser, asynchronous assert and synchronous
       release.
     - sequencer bench and reset test (not yet built, open)
   * - R11
     - lsup sized only at the signed-off corners fails at ss and -40 C with
       VHV at +10% and DVDD at -10%.
     - minor
     - lsup is sized for that crossing.
     - lsup run at that crossing, outside CI
   * - M1
     - A 0.8 V tone already on IN when EN rises. A mute switch that only
       shunts the IN pin with up to 200 ohm behind the 50 ohm source leaves
       0.64 V at IN, which reaches the load through the gain of -1 during
       calibration. The comparator then judges the tone, and the search can
       end at code 0 or 63.
     - serious
     - While muted, Rin is cut at its summing-node end and a matched 10 kohm
       ties the summing node to AGND. A matched switch that is always on sits
       in Rf at the summing node, so the gain stays -1.
     - system bench plays the tone from t = 0 and prints ``vout_cal_mv``,
       the largest output between EN and READY

2. Claims that did not hold
---------------------------

The following claim was examined and found not to be a fault.

.. list-table::
   :header-rows: 1
   :widths: 35 40 25

   * - Claim
     - Why it does not hold
     - Guard kept
   * - The trim bench draws a new mismatch sample at every alterparam and
       reset, so the code found corrects another sample.
     - Each run gets one seed, which ngspice applies again at every parse, so
       the draw repeats after alterparam and reset.
     - the trim bench takes the raw offset again after the search and
       requires it to repeat
