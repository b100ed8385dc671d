.. ===========================================================================
.. design_review.rst : faults found in the plan and their cover
.. ===========================================================================

Design review
=============

1. Findings
-----------

The plan was taken through concrete cases at the worst corner before any
circuit was drawn. Each finding below names its failing case, how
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

3. Review of the first transistor cut
-------------------------------------

The first cut was read as netlists, benches and documents, and run outside CI
at its corners and at crossings of the supply, temperature and passive
ranges. The findings below are what failed or what no bench saw. A second
reading of the repairs for F1 and F2 is entered as G1 to G4.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - F1
     - Every EN rise. OUT stepped to -0.55 to -0.78 V for about 3 us while
       the high nMOS sank about 20 mA into 32 ohm, before the bias and
       stage 1 had settled and the loop was in control.
     - serious
     - The output stage is held until the sequencer's ``drive`` output
       rises, 72 cycles after ``ena``, through one more lsup: the high gates
       at their off rails, the low gates at replicas of their idle level.
       Until then V1 is held at a replica of the stage-2 idle point and the
       class-AB control is preset at idle (G1).
     - rows ``enable_quiet`` (system bench) and ``enable_quiet_offset``
       (enable bench, +/-3 mV at the stage-1 input), every corner
   * - F2
     - A 1.6 V peak tone into 32 ohm, or 16 ohm beyond the high rail's
       drive. The saturated loop pulled both gates of one polarity to the far
       rail, the low device conducted up to 27 mA backwards into VPL or out
       of VNL, and OUT folded back.
     - serious
     - A rail guard in the driver: a differential pair compares OUT with VPL
       (and VNL) once OUT is within about 35 mV of that rail, switches the
       low gate to its off rail and opens its drive path with a switch in
       series with the cascode. It is referred to the low rail, not a clamp
       of the gate drive, so it only acts where the handover has turned the
       low device off at VSW already (G3). The limit of the low gate's drive
       below IHO was tried first and oscillated at the handover
       (``doc/failures.rst``). The pair comparing with VPL is nMOS and the
       one comparing with VNL is pMOS, so both work with 0.81 V between the
       high and the low rail at ss_cold.
     - bench ``clip``, rows ``clip_reverse_current`` and ``clip_foldback``, every
       corner
   * - F3
     - The trim DAC's binary weights were ``m=`` copies of one unit, which
       share one mismatch draw, so bit-to-bit mismatch was never simulated.
     - serious
     - Every weight is built from separate unit instances.
     - rows ``offset_trimmed`` and ``offset_untrimmed_sigma``, 30 samples at
       every corner
   * - F4
     - The trim bench decided each bit from the preamplifier's sign, so the
       latch offset, its kickback and lsdown were outside the offset row.
     - serious
     - Each decision is read from the channel's CMP pin after the latch and
       lsdown, with CMPCLK clocked as the sequencer clocks it.
     - row ``offset_trimmed``
   * - F5
     - The thd, noise and loop operating points were reached only through
       ngspice's transient fallback at some corner, which once left the DAC
       reference 25 mV off.
     - serious
     - thd and noise converge by gmin stepping at every corner. The loop
       bench failed at 200 pF because the handover's off branches had only
       2 uA bleeds; with 4 uA, and every hold point started from OUT at
       its hold level and the other nodes at the settled tt solution, every
       hold point at tt converges by gmin stepping. At ss_cold three hold
       points still fell back, because nodes that only off devices touch
       carry no more than their leakage at -40 C. The loop bench now adds
       1 pA/V from every node to ground, as the thd and noise benches do,
       and uses the default solver; its hold points converge at every
       corner from OUT at its hold level alone, with no transient fallback.
     - rows ``output_noise``, the THD+N rows and the phase-margin rows
   * - F6
     - No row held the loop at OUT = +/-VSW, where both stages conduct and
       the handover adds a slow right-half-plane pole.
     - serious
     - The loop bench measures the margin at the crossover at +/-VSW and
       states the pole.
     - project rows at OUT = +/-VSW, 16 ohm and 200 pF, every corner
   * - F7
     - 16 ohm cannot reach the switching point at ss_cold.
     - not a fault
     - A ramp run found the low stage reaching the handover window (14.7 mA
       at ss_cold, currents equal at 0.327 V).
     - the 16 ohm ramp of the ``clip`` bench
   * - F8
     - The sheets are devices in a grid joined by labels, written from
       device lists.
     - minor
     - Every sheet is redrawn as a wired circuit and is now the source; the
       writer and its make rule are gone.
     - one comparison of the sorted device lines of every old and new
       netlist: equal for ten cells; trimdac, drawn with instance arrays,
       matched by netgen and by its name-free device lines
   * - F9
     - With EN low, 2 uA flowed from VPL to VNL through the vswitch divider.
     - minor
     - The dividers are cut at AGND by switches on ENA.
     - power-down current in the system bench
   * - F10
     - Two wire estimates sat in series on OUT.
     - minor
     - The amplifier's estimate is gone; the channel keeps the one from the
       drawn core to the pad.
     - netlist reading
   * - F11
     - This document said that the plan was worked through by hand.
     - minor
     - Rephrased.
     - reading
   * - G1
     - While the output devices are held off the loop is open, and stage 1
       integrates its own offset on CM1, so the release steps OUT by 0.4 to
       0.65 V.
     - serious
     - V1 is held at a replica of the stage-2 idle point until ``drive``.
       The replica copies the stage-2 input device, its mirror, a signal sink
       and a class-AB source at 1/5, and a local loop sets its gate where the
       copied gate node balances, so it tracks the idle point at every
       corner.
     - row ``enable_quiet_offset``
   * - G2
     - A release sensed inside the channel could fall in the MSB window.
     - serious
     - The sequencer's ``drive`` output, 24 cycles before the first trial.
     - rows ``calibration_time`` and ``function``
   * - G3
     - A clamp referred to OUT cannot tell normal drive from reverse
       conduction.
     - serious
     - The guard of F2 compares OUT with the low rail, not with the gate.
     - ``clip`` rows
   * - G4
     - The low pMOS is weakest slow and hot with the low rails at -10%.
     - minor
     - The low devices grew to 1160 um (pMOS) and 270 um (nMOS).
     - row ``low_stage_drive`` of the drawn core, corner ss_hot

4. Review of the drawn core and the release
-------------------------------------------

The release with its drawn output core, model, sequencer checks, flow and
planted faults was read as layout, extracted netlists, sheets, benches and
model, and run outside CI. Every specification row that was run met its
limit. The findings below are what failed or what no row saw. The plan's
amendments were reviewed once more, and those findings are entered as V1 to
V5. Cases marked *open* are not repaired yet. None of them has a row of
the specification, so ``signoff/pending`` lists only the rows that miss;
the cover given for an open case is the row or document planned for it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - D1
     - Each output finger left through a 0.29 um Metal2 neck. At 60 mA the
       high nMOS neck carried 17 times the 2 mA/um of the technology LEF
       (high pMOS 6.9, low nMOS 5.7, low pMOS 1.8 times).
     - serious
     - Each output device is drawn in 200 fingers on 0.5 um Metal2 stripes
       without necks, into Metal3 to Metal5 buses 13 um high, every section
       and via array sized for 75 mA.
     - bench ``core_density`` and row ``output_density`` (at most 1) of
       the core configuration
   * - D2
     - A clip at ff_hot was followed by a 3.1 MHz oscillation growing to
       69 mV peak to peak for 50 us; at ss_cold 2.6 MHz rang for 12 us.
     - serious
     - The class-AB pull-up sense loop had about 26 deg with the high stage
       at -0.9 V into 32 ohm at ff_hot, and V1 wound to VNH in a positive
       clip. The gate nodes carry fixed 5 uA currents from the bias, so the
       class-AB gain no longer scales with the handover current, and a
       catch holds V1 two VSG below VPH. The clip bench's own offset
       estimate took one slope's loop lag (about 3 mV) as offset and
       reported no recovery; it now fits the lag out.
     - rows ``clip_recovery``, ``clip_ringing``,
       ``phase_margin_full_32ohm`` and ``phase_margin_full_16ohm``
   * - D3
     - The thd, clip, trim and model decks put 100 fF on every node and the
       comparator deck 10 fF, so THD+N was the same to 0.001 dB with the
       core extracted or schematic.
     - serious
     - lsup holds both states through 0.5/0.6 um pull-ups against 12 um
       pull-downs, and no deck adds node capacitance. The remaining
       "timestep too small" stops name nodes at rest; the decks use step
       limits, and the trim and comparator benches run a stopped deck again
       under another solver, never with added capacitance. Stage 1 lifts
       its sink bias through start-up followers on the fold nodes, which
       removed the trim bench's stop after ENA.
     - THD+N rows, extracted and schematic figures in the README
   * - D4
     - The model's THD at 10 kHz and 20 kHz is 13 to 19 dB better than the
       transistors', because its handover has no dynamics.
     - serious
     - *open*
     - model row ``thd_delta_10khz_db``, planned
   * - D5
     - Six benches give a figure on a broken circuit.
     - serious
     - The clip bench gives no recovery figure without a clip. The other
       benches are *open*.
     - bench checks with broken records, planned
   * - D17
     - With 1 nF on OUT the channel oscillated at 4.5 to 6 MHz while the
       loop bench read 71 deg at OUT.
     - serious
     - The ringing loop closes through CM1 around stage 2 and the output
       devices (-8 deg at 1 nF): the output pole gm3/CL fell below its
       crossover gm2/CM2. The inner Miller capacitors are 6.8 pF with
       9.8 kohm lead resistors and CM1 is 33 pF. The loop bench breaks
       that loop with a second probe and judges the closed-loop step by
       overshoot and the ratio of successive ringing peaks.
     - rows ``phase_margin_inner``, ``step_ringing_1nf`` and
       ``step_overshoot_1nf``
   * - D6
     - The stereo crosstalk is a divider's arithmetic.
     - minor
     - *open*
     - stereo make target
   * - D7
     - The idle-reference fault was not caught: the model bench stopped at
       ff_hot on the faulted loop.
     - minor
     - The bench prints the idle power first and returns normally after a
       failed fit.
     - fault ``driver_idle_reference``, caught at every corner (2.6 to
       57 mW)
   * - D8
     - The handover was routed by a small channel router.
     - minor
     - Explicit track and lane tables in ``layout/core.py``.
     - reading, LVS
   * - D9
     - Handover loads side by side without dummies; replicas of narrow
       single fingers beside their arrays.
     - minor
     - Each load pair is mirrored about a shared source with a dummy on
       each side. Each replica is one finger of its device's own finger
       width, centred between two halves of 100 fingers.
     - LVS, rows of the core configuration
   * - D10
     - The driver and comparator sheets cannot be followed.
     - minor
     - *open*
     - device lines of the old and new netlists compared, planned
   * - D11
     - Bench fidelity of enable, trim and loop.
     - minor
     - *open*
     - bench checks with broken records, planned
   * - D12
     - 192 over-voltage warnings of the rppd X115 in the thd deck at slow
       and hot with low rails.
     - minor
     - Not a fault. The kit rates rppd by current only (1.2 mA/um), and
       its model card sets no vmax. The nulling resistor sees 2.70 V to its
       body in the operating point and 2.89 V in a rail-to-rail gate
       transient; the warnings come from unconverged Newton iterations
       before the operating point and none from the transient.
     - one run at ss, 85 C, low rails
   * - D13
     - EN falling at a tone peak steps the load to zero within 6 ns.
     - minor
     - *open*
     - datasheet, planned
   * - D14
     - The system bench resamples and misses an 80 ns spike.
     - minor
     - *open*
     - row ``enable_quiet`` on the simulator's own points, planned
   * - D15
     - The power-down draw is averaged just after the rails ramp.
     - minor
     - *open*
     - datasheet, planned
   * - D16
     - Low rails before high rails draw 2.43 mA from VPL.
     - minor
     - *open*
     - datasheet, planned
   * - D18
     - VPH is rejected by only 69 dB at 217 Hz.
     - minor
     - *open*
     - datasheet, planned
   * - D19
     - A step of a few nanoseconds at the DRIVE release takes OUT beyond
       25 mV; the 100 ns grid of ``enable_quiet`` and the 5 ns DRIVE source
       of ``enable_quiet_offset`` miss it.
     - minor
     - *open*
     - conditions beside both rows, datasheet section 8
   * - V1
     - The second harmonic at 10 mW comes from the mute switches, whose
       on-resistance moved 130 to 143 ohm at ss_cold, not from the rppd.
     - serious
     - Switches three times wider (120/0.45 nMOS, 240/0.45 pMOS). THD+N at
       10 mW into 32 ohm at ss_cold went from -78.7 to -95.3 dB; the model's
       gain-network coefficient is described as the switches'.
     - THD+N rows and the stretch row
   * - V2
     - Hold points at full current cannot be reached at ss_cold.
     - minor
     - The loop bench ramps IN to find the clip level and holds at 90 % of
       it, printing both.
     - rows ``phase_margin_full_32ohm`` and ``phase_margin_full_16ohm``
   * - V3
     - The peak output current reaches 71 mA; the 16 ohm ramp stopped below
       the ff_hot clip.
     - minor
     - Metal sized for 75 mA; the 16 ohm ramp goes to +/-1.3 V.
     - ``core_density``, clip bench
   * - V4
     - An ordered shutdown neither fits the sequencer nor removes the click.
     - minor
     - *open* (datasheet statement)
     - datasheet, planned
   * - V5
     - The handover current leaves no margin at 20 kHz by equation 36 of
       the thesis.
     - minor
     - The premise did not hold. With the gate-node currents fixed, THD at
       20 kHz and 10 mW into 32 ohm (tt, schematic, 2 pF inner Miller
       capacitors) was -67.3 dB at IHO = 10 uA, -61.1 dB at 20 uA and
       -56.2 dB at 30 uA, and -79.9 dB at 5 uA (-77.7 dB at ss_cold): a
       larger tail turns the incoming low device on faster than the
       outgoing high device turns off, and the overlap steps OUT backwards
       by up to 13 mV. IHO is 5 uA.
     - row ``thd_20khz_10mw_32ohm``
