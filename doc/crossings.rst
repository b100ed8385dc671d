.. ===========================================================================
.. crossings.rst : channel benches at crossings of the operating ranges
.. ===========================================================================

Crossings of the operating ranges
=================================

1. Conditions
-------------

The corners tt, ss_cold and ff_hot of the signoff configuration move supply,
temperature, process and passives together. The specification lets them
move apart (high rails +/-1.5 V +/-10%, low rails +/-0.6 V +/-10%, -40 to
85 C, process ss, tt and ff, passives wcs, typ and bcs), so the short benches
of the channel were run once at seven crossings of these ranges before the
corners are taken as closed. Every run is one ``signoff sim`` of one bench at
one crossing with ``--samples 0``, on a scratch configuration that includes
``signoff/hpdrv.toml`` and adds the crossings as corners. The figures come
from the schematic netlists of the working tree on 2026-12-22, and the
output core (outstage and handover) was simulated from its extracted layout.
The trim DAC in the netlists is the one built when the runs started,
while a rework of the trim DAC and its bench was under way. The system and trim
benches were not run because each is too long for this pass, and the clip
bench was not yet part of the configuration when the runs started. After
these runs the handover bleeds grew from 2 to 4 uA and the rail guard gained
its series switches, so the table describes the circuit before those
changes, and the crossings are to be run again on the present one.

The crossings are listed in the following table. VHV and VLV are the
magnitudes of the high and low rail pairs, DVDD is the sequencer rail above
VNH, and the passive setting holds for resistors, capacitors and HBTs alike.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 8 10 10 10 10

   * - Crossing
     - Case
     - Process
     - Temp. (C)
     - VHV (V)
     - VLV (V)
     - DVDD (V)
     - Passives
   * - X1
     - slow and hot, low rails at -10%
     - ss
     - 85
     - 1.35
     - 0.54
     - 1.08
     - wcs
   * - X2
     - fast and hot at low supply
     - ff
     - 85
     - 1.35
     - 0.54
     - 1.08
     - bcs
   * - X3
     - high rails low, low rails high
     - tt
     - 27
     - 1.35
     - 0.66
     - 1.20
     - typ
   * - X4
     - high rails high, low rails low
     - tt
     - 27
     - 1.65
     - 0.54
     - 1.20
     - typ
   * - X5
     - passives fast, transistors slow
     - ss
     - -40
     - 1.35
     - 0.54
     - 1.08
     - bcs
   * - X6
     - passives slow, transistors fast
     - ff
     - 85
     - 1.65
     - 0.66
     - 1.32
     - wcs
   * - X7
     - slow and cold, DVDD low, high rails high
     - ss
     - -40
     - 1.65
     - 0.54
     - 1.08
     - wcs

2. Results
----------

The figures are given in the following table against the limit of each
row. THD+N is the bench's transient THD plus the output noise from .noise.
The enable figure is the largest abs(OUT) from ENA to 30 us after DRIVE with
+3 mV of stage-1 offset, and only the positive offset was run. Each phase
margin is the lowest of the hold points that gave a figure. The comparator
row is a sigma over 30 samples, so the nominal sample is shown for reference
and is not judged.

.. list-table::
   :header-rows: 1
   :widths: 8 12 13 13 13 14 14 13

   * - Crossing
     - Bias start-up (us), at most 50
     - THD+N, 10 mW into 32 ohm (dB), at most -60
     - THD+N, 1 mW into 16 ohm (dB), at most -65
     - Largest abs(OUT) at enable, +3 mV (mV), at most 25
     - Phase margin, 16 ohm (deg), at least 55
     - Phase margin, 200 pF (deg), at least 55
     - Comparator offset, nominal sample (mV)
   * - X1
     - 0.132, met
     - -79.8, met
     - -84.4, met
     - 22.9, met
     - no figure at 0.6 V, missed
     - 73.8, met
     - -0.0039
   * - X2
     - 0.0724, met
     - -80.7, met
     - -84.6, met
     - 20.4, met
     - 59.4, met
     - 70.6, met
     - -0.0039
   * - X3
     - 0.103, met
     - -84.2, met
     - -86.3, met
     - 24.5, met
     - not run
     - not run
     - 0.0039
   * - X4
     - 0.0473, met
     - -95.6, met
     - -86.8, met
     - 15.9, met
     - not run
     - not run
     - 0.0039
   * - X5
     - 0.138, met
     - -75.3, met
     - -85.2, met
     - 26.5, missed
     - not run
     - not run
     - -0.0039
   * - X6
     - 0.0317, met
     - -84.7, met
     - -85.2, met
     - 13.4, met
     - not run
     - not run
     - 0.0039
   * - X7
     - 0.0317, met
     - -93.6, met
     - -87.6, met
     - 12.2, met
     - not run
     - not run
     - 0.0039

The loop bench gives the margin and the current of the conducting output
pair at each hold point, as listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 16 18 12

   * - Crossing
     - Load
     - Hold point (V)
     - Phase margin (deg)
     - Pair current (mA)
     - At least 55 deg
   * - X1
     - 16 ohm
     - -0.6
     - 73.0
     - 0.378
     - met
   * - X1
     - 16 ohm
     - 0
     - 62.0
     - 0.442
     - met
   * - X1
     - 16 ohm
     - 0.6
     - none
     - none
     - missed
   * - X1
     - 200 pF
     - -0.6
     - 73.9
     - 0.478
     - met
   * - X1
     - 200 pF
     - 0
     - 73.8
     - 0.459
     - met
   * - X1
     - 200 pF
     - 0.6
     - 73.9
     - 0.466
     - met
   * - X2
     - 16 ohm
     - -0.6
     - 68.2
     - 0.556
     - met
   * - X2
     - 16 ohm
     - 0
     - 59.4
     - 0.462
     - met
   * - X2
     - 16 ohm
     - 0.6
     - 66.8
     - 0.496
     - met
   * - X2
     - 200 pF
     - -0.6
     - 70.6
     - 0.594
     - met
   * - X2
     - 200 pF
     - 0
     - 70.6
     - 0.564
     - met
   * - X2
     - 200 pF
     - 0.6
     - 70.6
     - 0.562
     - met

3. Misses and runs not made
---------------------------

Two rows were missed. At X1 the loop bench could not hold OUT at +0.6 V into
16 ohm. OUT settled at 0.584 V with 36.5 mA in the load, 3.8 mA flowed back
into VPL, and the loop gain at 1 mHz was already below one, so the bench gave
no phase margin and the row ``phase_margin_16ohm`` is missed there. At X5
the largest output at enable with +3 mV of stage-1 offset was 26.5 mV
against 25 mV, which misses ``enable_quiet_offset``. X3 met that row with
only 0.5 mV to spare (24.5 mV). The THD+N at 10 mW into 32 ohm misses
the stretch target of -80 dB at X1 (-79.8 dB) and X5 (-75.3 dB), a row that
gates nothing.

The operating point of the loop bench was reached only through the
transient fallback of ngspice at X1 and X2 with OUT held at -0.6 V (both
loads) and with 200 pF at 0 V, so those margins rest on a fallback point.

The loop bench was not run at X3 to X7. One loop run took about 33 minutes
here, which did not fit in this pass, and the run at X3 was stopped after
6.5 minutes to free its core for the shorter benches. The enable bench was
run with +3 mV of offset only. The system and trim benches were not run at
any crossing because they are too long, so calibration time, gain, quiescent
power, mute isolation and the offset after trim were not checked at the
crossings. The clip bench and the loop rows at the switching points were
added to the configuration after the runs had started and were not run.
Apart from the stopped loop run at X3, every run that was started gave its
figures, except the loop hold point at +0.6 V into 16 ohm at X1.

