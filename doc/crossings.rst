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
of the channel were run at seven crossings of these ranges. Every run is one
``signoff sim`` of one bench at one crossing with ``--samples 0`` and one
ngspice thread, on a scratch configuration that includes
``signoff/hpdrv.toml`` and adds the crossings as corners. The first pass
was made on 2026-12-22 between 06:52 and 08:50 UTC; the loop bench was run
again on the same day from 14:50 to 15:07 UTC, with its present deck, by two
``signoff sim`` calls over several crossings each (one ngspice thread a run). Each run is kept in its own folder
named after the crossing and the bench (for example
``build/run/cross2/x3-clip``), and its log is in ``build/run/cross2/logs``.

The clip bench and the THD+N at 10 mW into 32 ohm were run again at X4 to
X7 on 2026-12-23 from 03:17 to 03:27 UTC (``build/run/cross4``, for example
``build/run/cross4/x5-clip``), one ngspice thread a run, with the output
core extracted, after the level shifter (lsup) had been given 0.5/0.6 um
pull-ups against 12 um pull-downs and every deck had lost the capacitance
that it added on every node (``cshunt``). The runs that stopped there were repeated from 03:32 to
04:25 UTC with a smaller step limit, as section 3 describes.

The figures describe the present circuit. The handover bleeds are 4 uA. The
rail guard in the driver acts through series switches, and its comparing
pairs are an nMOS pair that compares OUT with VPL and a pMOS pair that
compares OUT with VNL. The gates of the low output devices are held at idle
replica levels until DRIVE rises. The output core (outstage and handover) was
simulated from its extracted layout, which matched its schematic in LVS in
every run of 2026-12-22. The other cells that a bench uses (bias, stage1, driver, vswitch,
fbnet, trimdac, comparator, lsup and lsdown) came from their schematic
netlists. Neither the netlists nor the layouts changed while the runs of
one day were made. The loop deck of the first pass (its version of 07:11
UTC) was replaced before the second pass; the other benches did not change.
The runs of 2026-12-22 used the earlier lsup, whose pull-ups were 0.3/3 um.
The clip figures at X1 to X3 come from a clip deck with 100 fF on every
node, and the other figures of that day from decks without it.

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

The clip bench drives a 1.6 V peak tone into 32 ohm and a ramp to +/-0.9 V
into 16 ohm, and records the current pushed back into VPL or drawn out of
VNL and the fold-back of abs(OUT) while abs(IN) still rises. The enable bench
gives the largest abs(OUT) from ENA to 30 us after DRIVE with a tone on IN and
a stage-1 offset of -3 mV or +3 mV, one run for each sign. The figures of
these rows are given in the following table against the limit of each row.

.. list-table::
   :header-rows: 1
   :widths: 10 22 22 23 23

   * - Crossing
     - Reverse rail current (mA), at most 1
     - Fold-back (mV), at most 10
     - Largest abs(OUT) at enable, -3 mV (mV), at most 25
     - Largest abs(OUT) at enable, +3 mV (mV), at most 25
   * - X1
     - 0, met
     - 2.23, met
     - 15.2, met
     - 15.2, met
   * - X2
     - 0, met
     - 2.87, met
     - 19.2, met
     - 19.2, met
   * - X3
     - 0, met
     - 1.06, met
     - 15.8, met
     - 15.8, met
   * - X4
     - 0, met
     - 2.01, met
     - 15.5, met
     - 15.5, met
   * - X5
     - no figure, missed
     - no figure, missed
     - 12.8, met
     - 12.8, met
   * - X6
     - 0, met
     - 4.04, met
     - 17.8, met
     - 17.8, met
   * - X7
     - 0, met
     - 1.99, met
     - 10.9, met
     - 10.9, met

The clip figures at X1 to X3 come from a second pass on 2026-12-22 from
15:18 to 15:23 UTC (``build/run/cross3/clip2``), with 100 fF on every node.
The figures at X4 to X7 come from the runs of 2026-12-23 without it, in
which X4 gave 2.01 mV of fold-back (0.149 mV with 100 fF) and X6 gave
4.04 mV (3.00 mV). The X7 figures come from the clip deck with a smaller
step limit on its 16 ohm ramp, and X5 gave no figure (section 3). No
reverse current flowed at any crossing that gave a clip figure, and the
largest fold-back was 4.04 mV at X6. The enable figure changes by less than
0.03 mV between the two signs of the offset, and the largest one (19.2 mV at
X2) leaves 5.8 mV to the limit.

The loop bench holds OUT at 0 V and at +/-0.6 V, and for the rows at the
switching points at +/-VSW (2/3 of VLV), into 16 ohm and into an open 200 pF
load. Its deck adds 1 pA/V from every node to ground and uses the default
solver (``doc/failures.rst``, loop hold points at ss_cold). With that deck
the loop bench was run again at all seven crossings on 2026-12-22, at X3, X4,
X5 and X7 from 14:50 to 14:58 UTC (``build/run/cross3/loop``) and at X1, X2
and X6 from 14:59 to 15:07 UTC (``build/run/cross3/loop2``), on the same
netlists and layouts as the runs above. Each figure in the following table
is the lowest margin over the hold points of its row.

.. list-table::
   :header-rows: 1
   :widths: 10 22 22 23 23

   * - Crossing
     - Phase margin, 16 ohm (deg), at least 55
     - Phase margin, 200 pF (deg), at least 55
     - Phase margin at VSW, 16 ohm (deg), at least 55
     - Phase margin at VSW, 200 pF (deg), at least 55
   * - X1
     - 61.9, met
     - 73.8, met
     - 69.2, met
     - 75.2, met
   * - X2
     - 59.3, met
     - 70.6, met
     - 65.3, met
     - 68.3, met
   * - X3
     - 61.7, met
     - 72.0, met
     - 66.7, met
     - 72.4, met
   * - X4
     - 61.4, met
     - 71.6, met
     - 68.5, met
     - 73.1, met
   * - X5
     - 60.6, met
     - 70.5, met
     - 65.0, met
     - 70.5, met
   * - X6
     - 61.6, met
     - 73.3, met
     - 69.6, met
     - 72.0, met
   * - X7
     - 62.0, met
     - 73.4, met
     - 70.2, met
     - 74.8, met

The margin, the right-half-plane pole that the bench states at the
switching points, and the current of the conducting output pair are given
for every hold point in the following table. OUT is the level that the
operating point reached, and the last column says whether that operating
point came through ngspice's transient fallback.

.. list-table::
   :header-rows: 1
   :widths: 9 9 10 10 11 12 12 9 9

   * - Crossing
     - Load
     - Hold point
     - OUT (V)
     - Phase margin (deg)
     - RHP pole (Hz)
     - Pair current (mA)
     - Fallback
     - At least 55 deg
   * - X1
     - 16 ohm
     - -0.6 V
     - -0.597
     - 72.9
     - none
     - 0.377
     - yes
     - met
   * - X1
     - 16 ohm
     - 0 V
     - 0.000
     - 61.9
     - none
     - 0.442
     - no
     - met
   * - X1
     - 16 ohm
     - +0.6 V
     - 0.598
     - 75.8
     - none
     - 0.141
     - no
     - met
   * - X1
     - 16 ohm
     - +VSW
     - 0.359
     - 69.9
     - 216
     - 0.36
     - no
     - met
   * - X1
     - 16 ohm
     - -VSW
     - -0.358
     - 69.2
     - 217
     - 0.404
     - yes
     - met
   * - X1
     - 200 pF
     - -0.6 V
     - -0.597
     - 73.9
     - none
     - 0.478
     - no
     - met
   * - X1
     - 200 pF
     - 0 V
     - 0.000
     - 73.8
     - none
     - 0.458
     - no
     - met
   * - X1
     - 200 pF
     - +0.6 V
     - 0.598
     - 73.9
     - none
     - 0.466
     - no
     - met
   * - X1
     - 200 pF
     - +VSW
     - 0.359
     - 75.5
     - none
     - 0.423
     - no
     - met
   * - X1
     - 200 pF
     - -VSW
     - -0.358
     - 75.2
     - none
     - 0.445
     - no
     - met
   * - X2
     - 16 ohm
     - -0.6 V
     - -0.594
     - 68.2
     - none
     - 0.555
     - no
     - met
   * - X2
     - 16 ohm
     - 0 V
     - 0.003
     - 59.3
     - none
     - 0.461
     - no
     - met
   * - X2
     - 16 ohm
     - +0.6 V
     - 0.600
     - 66.8
     - none
     - 0.496
     - no
     - met
   * - X2
     - 16 ohm
     - +VSW
     - 0.361
     - 65.9
     - 3.32e+03
     - 0.426
     - no
     - met
   * - X2
     - 16 ohm
     - -VSW
     - -0.355
     - 65.3
     - 3.71e+03
     - 0.496
     - no
     - met
   * - X2
     - 200 pF
     - -0.6 V
     - -0.594
     - 70.6
     - none
     - 0.593
     - no
     - met
   * - X2
     - 200 pF
     - 0 V
     - 0.003
     - 70.6
     - none
     - 0.563
     - no
     - met
   * - X2
     - 200 pF
     - +0.6 V
     - 0.600
     - 70.6
     - none
     - 0.562
     - no
     - met
   * - X2
     - 200 pF
     - +VSW
     - 0.361
     - 68.3
     - 3.36e+03
     - 0.511
     - no
     - met
   * - X2
     - 200 pF
     - -VSW
     - -0.355
     - 72.7
     - none
     - 0.541
     - no
     - met
   * - X3
     - 16 ohm
     - -0.6 V
     - -0.597
     - 69.6
     - none
     - 0.421
     - no
     - met
   * - X3
     - 16 ohm
     - 0 V
     - 0.000
     - 61.7
     - none
     - 0.404
     - no
     - met
   * - X3
     - 16 ohm
     - +0.6 V
     - 0.597
     - 68.3
     - none
     - 0.334
     - no
     - met
   * - X3
     - 16 ohm
     - +VSW
     - 0.438
     - 69.0
     - 36.4
     - 0.306
     - no
     - met
   * - X3
     - 16 ohm
     - -VSW
     - -0.438
     - 66.7
     - 52.2
     - 0.385
     - no
     - met
   * - X3
     - 200 pF
     - -0.6 V
     - -0.597
     - 72.0
     - none
     - 0.444
     - no
     - met
   * - X3
     - 200 pF
     - 0 V
     - 0.000
     - 72.0
     - none
     - 0.412
     - no
     - met
   * - X3
     - 200 pF
     - +0.6 V
     - 0.597
     - 72.1
     - none
     - 0.395
     - no
     - met
   * - X3
     - 200 pF
     - +VSW
     - 0.438
     - 73.5
     - none
     - 0.381
     - no
     - met
   * - X3
     - 200 pF
     - -VSW
     - -0.438
     - 72.4
     - none
     - 0.424
     - no
     - met
   * - X4
     - 16 ohm
     - -0.6 V
     - -0.597
     - 69.9
     - none
     - 0.43
     - no
     - met
   * - X4
     - 16 ohm
     - 0 V
     - 0.000
     - 61.4
     - none
     - 0.393
     - no
     - met
   * - X4
     - 16 ohm
     - +0.6 V
     - 0.597
     - 69.4
     - none
     - 0.309
     - no
     - met
   * - X4
     - 16 ohm
     - +VSW
     - 0.358
     - 68.7
     - 43
     - 0.246
     - no
     - met
   * - X4
     - 16 ohm
     - -VSW
     - -0.358
     - 68.5
     - 28.3
     - 0.378
     - no
     - met
   * - X4
     - 200 pF
     - -0.6 V
     - -0.597
     - 71.6
     - none
     - 0.451
     - no
     - met
   * - X4
     - 200 pF
     - 0 V
     - 0.000
     - 71.6
     - none
     - 0.402
     - no
     - met
   * - X4
     - 200 pF
     - +0.6 V
     - 0.597
     - 71.7
     - none
     - 0.385
     - no
     - met
   * - X4
     - 200 pF
     - +VSW
     - 0.358
     - 73.1
     - none
     - 0.331
     - no
     - met
   * - X4
     - 200 pF
     - -VSW
     - -0.358
     - 73.7
     - none
     - 0.391
     - no
     - met
   * - X5
     - 16 ohm
     - -0.6 V
     - -0.597
     - 68.4
     - none
     - 0.382
     - no
     - met
   * - X5
     - 16 ohm
     - 0 V
     - 0.000
     - 60.6
     - none
     - 0.354
     - no
     - met
   * - X5
     - 16 ohm
     - +0.6 V
     - 0.597
     - 66.4
     - none
     - 0.245
     - no
     - met
   * - X5
     - 16 ohm
     - +VSW
     - 0.358
     - 67.6
     - 14.9
     - 0.212
     - no
     - met
   * - X5
     - 16 ohm
     - -VSW
     - -0.358
     - 65.0
     - 14.8
     - 0.333
     - no
     - met
   * - X5
     - 200 pF
     - -0.6 V
     - -0.597
     - 70.5
     - none
     - 0.401
     - no
     - met
   * - X5
     - 200 pF
     - 0 V
     - 0.000
     - 70.5
     - none
     - 0.358
     - no
     - met
   * - X5
     - 200 pF
     - +0.6 V
     - 0.597
     - 70.6
     - none
     - 0.315
     - no
     - met
   * - X5
     - 200 pF
     - +VSW
     - 0.358
     - 72.3
     - none
     - 0.308
     - no
     - met
   * - X5
     - 200 pF
     - -VSW
     - -0.358
     - 70.5
     - none
     - 0.376
     - no
     - met
   * - X6
     - 16 ohm
     - -0.6 V
     - -0.596
     - 71.5
     - none
     - 0.448
     - no
     - met
   * - X6
     - 16 ohm
     - 0 V
     - 0.002
     - 61.6
     - none
     - 0.365
     - no
     - met
   * - X6
     - 16 ohm
     - +0.6 V
     - 0.599
     - 71.2
     - none
     - 0.361
     - no
     - met
   * - X6
     - 16 ohm
     - +VSW
     - 0.440
     - 69.9
     - 1.44e+03
     - 0.304
     - no
     - met
   * - X6
     - 16 ohm
     - -VSW
     - -0.436
     - 69.6
     - 1.18e+03
     - 0.398
     - no
     - met
   * - X6
     - 200 pF
     - -0.6 V
     - -0.596
     - 73.3
     - none
     - 0.474
     - no
     - met
   * - X6
     - 200 pF
     - 0 V
     - 0.002
     - 73.3
     - none
     - 0.436
     - yes
     - met
   * - X6
     - 200 pF
     - +0.6 V
     - 0.599
     - 73.3
     - none
     - 0.431
     - no
     - met
   * - X6
     - 200 pF
     - +VSW
     - 0.440
     - 72.0
     - 644
     - 0.381
     - no
     - met
   * - X6
     - 200 pF
     - -VSW
     - -0.436
     - 75.4
     - none
     - 0.418
     - no
     - met
   * - X7
     - 16 ohm
     - -0.6 V
     - -0.597
     - 71.7
     - none
     - 0.309
     - no
     - met
   * - X7
     - 16 ohm
     - 0 V
     - 0.000
     - 62.0
     - none
     - 0.278
     - no
     - met
   * - X7
     - 16 ohm
     - +0.6 V
     - 0.597
     - 71.2
     - none
     - 0.171
     - no
     - met
   * - X7
     - 16 ohm
     - +VSW
     - 0.358
     - 70.2
     - 12.2
     - 0.131
     - no
     - met
   * - X7
     - 16 ohm
     - -VSW
     - -0.358
     - 70.5
     - 4.65
     - 0.268
     - no
     - met
   * - X7
     - 200 pF
     - -0.6 V
     - -0.597
     - 73.4
     - none
     - 0.326
     - no
     - met
   * - X7
     - 200 pF
     - 0 V
     - 0.000
     - 73.4
     - none
     - 0.28
     - no
     - met
   * - X7
     - 200 pF
     - +0.6 V
     - 0.597
     - 73.4
     - none
     - 0.244
     - no
     - met
   * - X7
     - 200 pF
     - +VSW
     - 0.358
     - 74.8
     - none
     - 0.209
     - no
     - met
   * - X7
     - 200 pF
     - -VSW
     - -0.358
     - 75.4
     - none
     - 0.283
     - no
     - met

Every one of the 70 hold points gave a margin and met 55 deg. The lowest
margin is 59.3 deg into 16 ohm at 0 V at X2. The bench states a
right-half-plane pole at 16 hold points, from 4.65 Hz (X7, -VSW) to 3.7 kHz (X2, -VSW).
Three hold points reached their operating point only through the transient
fallback: 16 ohm at -0.6 V and at -VSW at X1, and 200 pF at 0 V at X6. Each
of them passed the bench's closed-loop step check (the 5 mV step moved OUT by its size
within 10%), so their margins stand, but F5 of the design review is met at
the corners of CI only, not at these crossings.

The remaining short benches are given in the following table. THD+N is the
bench's transient THD plus the output noise from .noise. The comparator row
is a sigma over 30 samples, so the nominal sample is shown for reference and
is not judged.

.. list-table::
   :header-rows: 1
   :widths: 10 20 24 24 22

   * - Crossing
     - Bias start-up (us), at most 50
     - THD+N, 10 mW into 32 ohm (dB), at most -60
     - THD+N, 1 mW into 16 ohm (dB), at most -65
     - Comparator offset, nominal sample (mV)
   * - X1
     - 0.132, met
     - -80.0, met
     - -84.3, met
     - -0.0039
   * - X2
     - 0.0724, met
     - -86.8, met
     - -84.5, met
     - -0.0039
   * - X3
     - 0.103, met
     - -84.3, met
     - -86.3, met
     - 0.0039
   * - X4
     - 0.0473, met
     - -95.55, met
     - -86.8, met
     - 0.0039
   * - X5
     - 0.138, met
     - -75.3, met
     - -85.2, met
     - -0.0039
   * - X6
     - 0.0317, met
     - -94.7, met
     - -85.2, met
     - 0.0039
   * - X7
     - 0.0317, met
     - -94.3, met
     - -87.6, met
     - 0.0039

The 10 mW figures at X4 to X7 come from the runs of 2026-12-23, with the
output core extracted and no capacitance added on any node. X5 and X6 gave
-75.3 dB and -94.7 dB with the THD deck as committed, the same as with
100 fF on every node. X4 and X7 stopped with that deck, and their figures
(-95.55 dB and -94.34 dB, with 100 fF -95.5 dB and -94.3 dB) come from the
same deck with a 0.1 us step limit (``build/run/cross4/x4-thd-fine`` and
``x7-thd-fine``, 03:57 to 04:05 UTC). The 1 mW into 32 ohm figures of
2026-12-22 (-89.8 dB at X4 and -90.6 dB at X7, at most -70 dB) were not run
again.

The THD+N at 10 mW into 32 ohm misses the stretch target of -80 dB at X5
(-75.3 dB), a row that gates nothing. X1 meets it by 0.04 dB (-80.04 dB).

3. Misses and runs not made
---------------------------

Every miss at the crossings is a run that gave no figure. No figure that
was obtained lies outside its limit.

Without capacitance added on the nodes, ngspice still stops some runs with
"timestep too small" as OUT leaves a negative clip or passes through the
handover, and it names a node of a level shifter that is at rest: AB, XB
or C5B of the level shifter of trim bit D5, which is static in these
benches. The stronger pull-ups of lsup did not remove these stops. The THD
tone at 10 mW stopped at X4 (1.60 ms) and X7 (0.60 ms), at the same instants
as in the first pass with the earlier lsup. At X7, KLU stopped at the same
instant, while a 0.1 us step limit, or ideal sources in place of the D5
level shifter, let the tone run through. The THD deck keeps its 0.5 us
limit, with which tt and ss_cold ran through, and the X4 and X7 figures
come from a copy with the smaller limit.

The crossing runs of the clip bench used its deck of commit 9b0dfd5, which
ran the 32 ohm tone under KLU with a 0.1 us step limit and the 16 ohm ramp
under the default solver with a 1 us limit. With that deck the tone stopped
at X5 (0.44 ms) and the ramp at X7 (0.74 ms), so ``clip_reverse_current``
and ``clip_foldback`` have no figure there. With the tone under the default
solver as well (``build/run/cross5/x5-clip``, 03:32 to 03:36 UTC) X5 ran
through and gave no reverse current and 1.45 mV of fold-back, but that
setting, like the deck of commit 9b0dfd5, stopped the tone at tt (0.42 ms).
The clip deck now runs the tone with a 0.05 us limit. It ran through at
tt, ss_cold and ff_hot on 2026-12-23 between 04:08 and 04:22 UTC, with no
reverse current and 2.01, 2.55 and 5.01 mV of fold-back, and it was not
run again at the crossings. The deck of commit 9b0dfd5 with a 0.1 us limit
on the ramp as well (``build/run/cross4/x7-clip-fine``, 04:17 to 04:25 UTC)
ran through at X7 and gave no reverse current and 1.99 mV of fold-back, the
figures of section 2. Which setting passes a given run follows the
solver's rounding rather than the circuit, and why the level shifter of
bit D5 is named was not found.

In the first pass the loop bench gave no margin at nine hold points at X3,
X4 and X5 and was not run at X7; the second pass with the present loop deck,
in the previous section, gave a margin at every hold point of every
crossing. The THD+N at 1 mW into 32 ohm was run at X4 and X7 only, on
2026-12-22. The system, trim
and noise benches were not run at any crossing because they are too long for
this pass, so calibration time, gain, quiescent power, mute isolation, output
noise and the offset after trim were not checked at the crossings. The
comparator bench ran its nominal sample only, so its offset sigma was not
checked either.
