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
``signoff/hpdrv.toml`` and adds the crossings as corners. The runs were made
on 2026-12-22 between 06:52 and 08:50 UTC. Each run is kept in its own folder
named after the crossing and the bench (for example
``build/run/cross2/x3-clip``), and its log is in ``build/run/cross2/logs``.

The figures describe the present circuit. The handover bleeds are 4 uA. The
rail guard in the driver acts through series switches, and its comparing
pairs are an nMOS pair that compares OUT with VPL and a pMOS pair that
compares OUT with VNL. The gates of the low output devices are held at idle
replica levels until DRIVE rises. The output core (outstage and handover) was
simulated from its extracted layout, which matched its schematic in LVS in
every run. The other cells that a bench uses (bias, stage1, driver, vswitch,
fbnet, trimdac, comparator, lsup and lsdown) came from their schematic
netlists. Neither the netlists nor the layouts changed while the runs were
made. The loop testbench was used in its version of 07:11 UTC, and every
loop run used that same version.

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
     - 0.341, met
     - 15.2, met
     - 15.2, met
   * - X2
     - 0, met
     - 2.78, met
     - 19.2, met
     - 19.2, met
   * - X3
     - 0, met
     - 0.211, met
     - 15.8, met
     - 15.8, met
   * - X4
     - no figure, missed
     - no figure, missed
     - 15.5, met
     - 15.5, met
   * - X5
     - no figure, missed
     - no figure, missed
     - 12.8, met
     - 12.8, met
   * - X6
     - no figure, missed
     - no figure, missed
     - 17.8, met
     - 17.8, met
   * - X7
     - 0, met
     - 0.88, met
     - 10.9, met
     - 10.9, met

No reverse current flowed at any crossing that gave a clip figure, and the
largest fold-back was 2.78 mV at X2. The enable figure changes by less than
0.03 mV between the two signs of the offset, and the largest one (19.2 mV at
X2) leaves 5.8 mV to the limit.

The loop bench holds OUT at 0 V and at +/-0.6 V, and for the rows at the
switching points at +/-VSW (2/3 of VLV), into 16 ohm and into an open 200 pF
load. Each figure in the following table is the lowest margin over the hold
points of its row, and a hold point that gave no margin misses the row.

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
     - no figure at -0.6 V, +0.6 V, missed
     - 72.0, met
     - no figure at -VSW, missed
     - 72.4, met
   * - X4
     - no figure at -0.6 V, missed
     - no figure at -0.6 V, missed
     - 68.5, met
     - 73.1, met
   * - X5
     - no figure at -0.6 V, missed
     - no figure at -0.6 V, missed
     - no figure at -VSW, missed
     - no figure at +VSW, missed
   * - X6
     - 61.6, met
     - 73.3, met
     - 69.6, met
     - 72.0, met
   * - X7
     - not run
     - not run
     - not run
     - not run

The margin, the right-half-plane pole that the bench states at the
switching points, and the current of the conducting output pair are given
for every hold point in the following table. OUT is the level that the
operating point reached. The loop runs were made at X1 from 07:16 to 07:46,
X3 from 07:17 to 07:53, X5 from 07:46 to 08:15, X2 from 07:53 to 08:10, X4
from 08:10 to 08:31 and X6 from 08:15 to 08:32 UTC.

.. list-table::
   :header-rows: 1
   :widths: 9 9 10 11 12 13 13 11

   * - Crossing
     - Load
     - Hold point
     - OUT (V)
     - Phase margin (deg)
     - RHP pole (kHz)
     - Pair current (mA)
     - At least 55 deg
   * - X1
     - 16 ohm
     - -0.6 V
     - -0.597
     - 72.9
     - none
     - 0.377
     - met
   * - X1
     - 16 ohm
     - 0 V
     - 0.000
     - 61.9
     - none
     - 0.442
     - met
   * - X1
     - 16 ohm
     - +0.6 V
     - 0.598
     - 75.8
     - none
     - 0.141
     - met
   * - X1
     - 16 ohm
     - +VSW
     - 0.359
     - 69.9
     - 0.216
     - 0.36
     - met
   * - X1
     - 16 ohm
     - -VSW
     - -0.358
     - 69.2
     - 0.217
     - 0.404
     - met
   * - X1
     - 200 pF
     - -0.6 V
     - -0.597
     - 73.9
     - none
     - 0.478
     - met
   * - X1
     - 200 pF
     - 0 V
     - 0.000
     - 73.8
     - none
     - 0.458
     - met
   * - X1
     - 200 pF
     - +0.6 V
     - 0.598
     - 73.9
     - none
     - 0.466
     - met
   * - X1
     - 200 pF
     - +VSW
     - 0.359
     - 75.5
     - none
     - 0.423
     - met
   * - X1
     - 200 pF
     - -VSW
     - -0.358
     - 75.2
     - none
     - 0.445
     - met
   * - X2
     - 16 ohm
     - -0.6 V
     - -0.594
     - 68.2
     - none
     - 0.555
     - met
   * - X2
     - 16 ohm
     - 0 V
     - 0.003
     - 59.3
     - none
     - 0.461
     - met
   * - X2
     - 16 ohm
     - +0.6 V
     - 0.600
     - 66.8
     - none
     - 0.496
     - met
   * - X2
     - 16 ohm
     - +VSW
     - 0.361
     - 65.9
     - 3.32
     - 0.426
     - met
   * - X2
     - 16 ohm
     - -VSW
     - -0.355
     - 65.3
     - 3.71
     - 0.496
     - met
   * - X2
     - 200 pF
     - -0.6 V
     - -0.594
     - 70.6
     - none
     - 0.593
     - met
   * - X2
     - 200 pF
     - 0 V
     - 0.003
     - 70.6
     - none
     - 0.563
     - met
   * - X2
     - 200 pF
     - +0.6 V
     - 0.600
     - 70.6
     - none
     - 0.562
     - met
   * - X2
     - 200 pF
     - +VSW
     - 0.361
     - 68.3
     - 3.36
     - 0.511
     - met
   * - X2
     - 200 pF
     - -VSW
     - -0.355
     - 72.7
     - none
     - 0.541
     - met
   * - X3
     - 16 ohm
     - -0.6 V
     - -0.584
     - none
     - 
     - 
     - missed
   * - X3
     - 16 ohm
     - 0 V
     - 0.000
     - 61.7
     - none
     - 0.404
     - met
   * - X3
     - 16 ohm
     - +0.6 V
     - 0.610
     - none
     - 
     - 
     - missed
   * - X3
     - 16 ohm
     - +VSW
     - 0.438
     - 69.0
     - 0.0364
     - 0.306
     - met
   * - X3
     - 16 ohm
     - -VSW
     - none
     - none
     - 
     - 
     - missed
   * - X3
     - 200 pF
     - -0.6 V
     - -0.597
     - 72.0
     - none
     - 0.444
     - met
   * - X3
     - 200 pF
     - 0 V
     - 0.000
     - 72.0
     - none
     - 0.412
     - met
   * - X3
     - 200 pF
     - +0.6 V
     - 0.597
     - 72.1
     - none
     - 0.395
     - met
   * - X3
     - 200 pF
     - +VSW
     - 0.438
     - 73.5
     - none
     - 0.381
     - met
   * - X3
     - 200 pF
     - -VSW
     - -0.438
     - 72.4
     - none
     - 0.424
     - met
   * - X4
     - 16 ohm
     - -0.6 V
     - -0.584
     - none
     - 
     - 
     - missed
   * - X4
     - 16 ohm
     - 0 V
     - 0.000
     - 61.4
     - none
     - 0.393
     - met
   * - X4
     - 16 ohm
     - +0.6 V
     - 0.597
     - 69.4
     - none
     - 0.309
     - met
   * - X4
     - 16 ohm
     - +VSW
     - 0.358
     - 68.6
     - 0.0431
     - 0.246
     - met
   * - X4
     - 16 ohm
     - -VSW
     - -0.358
     - 68.5
     - 0.0283
     - 0.378
     - met
   * - X4
     - 200 pF
     - -0.6 V
     - -0.584
     - none
     - 
     - 
     - missed
   * - X4
     - 200 pF
     - 0 V
     - 0.000
     - 71.6
     - none
     - 0.402
     - met
   * - X4
     - 200 pF
     - +0.6 V
     - 0.597
     - 71.7
     - none
     - 0.385
     - met
   * - X4
     - 200 pF
     - +VSW
     - 0.358
     - 73.1
     - none
     - 0.331
     - met
   * - X4
     - 200 pF
     - -VSW
     - -0.358
     - 73.7
     - none
     - 0.391
     - met
   * - X5
     - 16 ohm
     - -0.6 V
     - -0.583
     - none
     - 
     - 
     - missed
   * - X5
     - 16 ohm
     - 0 V
     - 0.000
     - 60.6
     - none
     - 0.354
     - met
   * - X5
     - 16 ohm
     - +0.6 V
     - 0.597
     - 66.4
     - none
     - 0.245
     - met
   * - X5
     - 16 ohm
     - +VSW
     - 0.358
     - 67.6
     - 0.0149
     - 0.212
     - met
   * - X5
     - 16 ohm
     - -VSW
     - -0.344
     - none
     - 
     - 
     - missed
   * - X5
     - 200 pF
     - -0.6 V
     - -0.583
     - none
     - 
     - 
     - missed
   * - X5
     - 200 pF
     - 0 V
     - 0.000
     - 70.5
     - none
     - 0.358
     - met
   * - X5
     - 200 pF
     - +0.6 V
     - 0.597
     - 70.6
     - none
     - 0.315
     - met
   * - X5
     - 200 pF
     - +VSW
     - 0.372
     - none
     - 
     - 
     - missed
   * - X5
     - 200 pF
     - -VSW
     - -0.358
     - 70.5
     - none
     - 0.376
     - met
   * - X6
     - 16 ohm
     - -0.6 V
     - -0.596
     - 71.5
     - none
     - 0.448
     - met
   * - X6
     - 16 ohm
     - 0 V
     - 0.002
     - 61.6
     - none
     - 0.365
     - met
   * - X6
     - 16 ohm
     - +0.6 V
     - 0.599
     - 71.2
     - none
     - 0.361
     - met
   * - X6
     - 16 ohm
     - +VSW
     - 0.440
     - 69.9
     - 1.44
     - 0.304
     - met
   * - X6
     - 16 ohm
     - -VSW
     - -0.436
     - 69.6
     - 1.19
     - 0.398
     - met
   * - X6
     - 200 pF
     - -0.6 V
     - -0.596
     - 73.3
     - none
     - 0.474
     - met
   * - X6
     - 200 pF
     - 0 V
     - 0.002
     - 73.3
     - none
     - 0.436
     - met
   * - X6
     - 200 pF
     - +0.6 V
     - 0.599
     - 73.3
     - none
     - 0.431
     - met
   * - X6
     - 200 pF
     - +VSW
     - 0.440
     - 72.0
     - 0.649
     - 0.381
     - met
   * - X6
     - 200 pF
     - -VSW
     - -0.436
     - 75.4
     - none
     - 0.418
     - met

Every hold point that gave a margin met 55 deg. The lowest margin is 59.3 deg
into 16 ohm at 0 V at X2. At X1 the loop holds OUT at 0.598 V into 16 ohm
with 75.8 deg. Into 16 ohm at +/-VSW the bench states a right-half-plane pole
at every crossing that was run, from 15 Hz at X5 to 3.7 kHz at X2, and the
margins there lie between 65.3 and 69.9 deg.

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
     - no figure, missed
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
     - no figure, missed
     - -87.6, met
     - 0.0039

The THD+N at 10 mW into 32 ohm misses the stretch target of -80 dB at X5
(-75.3 dB), a row that gates nothing. X1 meets it by 0.04 dB (-80.04 dB).

3. Misses and runs not made
---------------------------

Every miss at the crossings is a run or a hold point that gave no figure.
No figure that was obtained lies outside its limit.

The clip bench gave no figure at X4, X5 and X6, so ``clip_reverse_current``
and ``clip_foldback`` are missed there. In each run ngspice stopped the
32 ohm tone with "timestep too small" in the first negative half-wave of OUT
(at 0.40 ms with OUT at -1.30 V at X4, 0.17 ms and -1.06 V at X5, 0.20 ms and
-1.26 V at X6). The node named was C5, the output of the level shifter of
trim bit D5, at X4 and a node inside that level shifter at X5 and X6,
although D5 is static in this bench. The 16 ohm ramp of the same runs
finished. Its stored waves give no reverse current and a fold-back of 0.15 mV
at X4, 0.05 mV at X5 and 1.58 mV at X6, and the part of the tone before the
stop gives no reverse current either
(``build/run/cross2/logs/partial_clip.txt``). These partial figures do not
judge the rows. The THD bench at 10 mW into 32 ohm stopped in the same way at
X4 (1.60 ms) and X7 (0.60 ms), again at nodes of the D5 level shifter, so
``thdn_10mw_32ohm`` is missed at these two crossings.

The loop bench gave no margin at nine hold points, which are listed in the
following table with the rows that they miss.

.. list-table::
   :header-rows: 1
   :widths: 12 36 52

   * - Crossing
     - Hold points without a margin
     - Rows missed
   * - X3
     - 16 ohm at -0.6 V, +0.6 V and -VSW
     - ``phase_margin_16ohm``, ``phase_margin_vsw_16ohm``
   * - X4
     - 16 ohm and 200 pF at -0.6 V
     - ``phase_margin_16ohm``, ``phase_margin_200pf``
   * - X5
     - 16 ohm and 200 pF at -0.6 V, 16 ohm at -VSW, 200 pF at +VSW
     - ``phase_margin_16ohm``, ``phase_margin_200pf``,
       ``phase_margin_vsw_16ohm``, ``phase_margin_vsw_200pf``

At X3 into 16 ohm at -VSW no operating point was found, because the
transient fallback of ngspice stopped with "timestep too small" after gmin
and source stepping had failed. At the other eight points the operating
point was reached only through that fallback. OUT then sat about 16 mV short
of -0.6 V (at -0.583 to -0.584 V), at 0.610 V for +0.6 V at X3, and 14 mV
from its level at +/-VSW at X5. The closed-loop step moved OUT by -7.7 to
-9.5 mV instead of +4.98 mV, so the bench rejected each of these points as
ringing or not settled. At X1 two hold points into 16 ohm (-0.6 V and -VSW)
also came through the fallback, and both passed the step check.

The loop bench was not run at X7. Its turn came at 08:31 UTC, and it was left
out because a loop run took 17 to 36 minutes here and could have run past the
end of this pass. The THD+N at 1 mW into 32 ohm was not run. The system, trim
and noise benches were not run at any crossing because they are too long for
this pass, so calibration time, gain, quiescent power, mute isolation, output
noise and the offset after trim were not checked at the crossings. The
comparator bench ran its nominal sample only, so its offset sigma was not
checked either.
