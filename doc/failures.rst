.. ===========================================================================
.. failures.rst : design failures met, with cause and fix
.. ===========================================================================

Design failures
===============

Each entry records a failure met while the channel was brought up and
repaired, its cause and its fix.

1. Amplifier
------------

Handover current spilling into the class-AB node
   With IHO (10 uA) above the 8 uA signal sink, a fully steered handover pair
   pushed 2 uA into the active gate node. The class-AB selector then sat
   60 mV off and the idle current fell to 0.11 to 0.27 mA. The gate nodes
   now carry 15 uA each and the class-AB mirror ratio is 12.

Phase margin of 54 degrees into 16 ohm at idle
   gm3 RL of only 0.2 to 0.4 put the second pole near the crossover. The
   stage-2 pMOS now runs in deep weak inversion (W = 200 um), CM2 is 2.0 pF
   and CM1 is 23.8 pF. A 20 pF CM1 gave 58 degrees at tt, too close to the
   limit for ff_hot.

Loop gain starting in antiphase at +/-0.6 V
   The residual tail current of a fully steered handover pair was integrated
   on the gate nodes. A 2 uA bleed and a pass device on each pair output keep
   small currents off the node. At ff_hot the pass devices leaked with 73 mV
   of gate drive, so they are now 2 um long.

Latched operating point at ss_cold, -0.6 V into 16 ohm
   A high nMOS of 135 um gave only 43 mA at ss. It is 180 um (about 57 mA).

Replica sense node below VNL at full load
   At 37 mA the high replica pulled its sense node below VNL and the low
   replica conducted backwards. Clamps referred to VPL and VNL in outstage
   hold the sense nodes.

Power-down draw of 265 uA
   With ENA low the stage-1 output floated and the second stage conducted. A
   pMOS on ENA pulls it to VPH, and 3.5 nA remains.

Channel operating point at 16 ohm
   Gmin and source stepping fail on the whole channel, and the transient
   fallback left the DAC reference 25 mV away, with 16 times the bias noise
   at OUT. The thd and noise decks add a 1 Tohm shunt on every node
   (``rshunt``), which lets the operating point converge directly.

Fold-back at clipping
   Above about 1.11 V into 32 ohm at tt the high pMOS saturates. The stage-2
   sink current then exceeds the class-AB pull-up plus IHO at the low gate,
   the low pMOS conducts about 25 mA backwards and OUT folds back to 0.88 V
   until the demand falls. A hard hold-off of the low gates removed it but
   stalled the channel transients, so it was taken out. The rail guard of
   the next entries fixes it.

Low gate drive limited below IHO
   The first repair of the fold-back raised IHO to 35 uA, above the largest
   drive that a low gate could get, and added clamps on the pair outputs to
   take the IHO that a cut-off gate node could not. With IHO above twice the
   15 uA gate-node current, both gate nodes of one polarity lost their sink
   near the switching point, and the channel broke into a 700 kHz relaxation
   of +/-150 mV at OUT = -0.38 V in the 10 mW run at tt. IHO is back at
   10 uA without clamps, and a rail guard in the driver switches a low gate
   to its off rail once OUT is within about 35 mV of that low rail.

Timestep failure at clipping with a capped stage-2 current
   A strong-inversion pMOS cascode on the stage-2 input device capped its
   current at 1.5 times idle, so that the guard would fight a bounded sink.
   Together with the guard, the 1.6 V tone at tt stopped with "timestep too
   small" as the high nMOS saturated at 128 us. Without the cap the guard
   still wins against the sink (GPL stays at 1.13 V with OUT clipped at
   1.117 V), and the cap was removed.

Rail guard losing to the sink at ss_cold
   The guard's first cut only switched the low pMOS gate to VPH through a
   2 um pMOS. At ss_cold the stage-2 sink, unbounded while the high pMOS is
   saturated, pulled harder than that switch, and 20.4 mA flowed into VPL at
   OUT = 0.735 V on the falling side of the 1.6 V tone (9 mA at 0.627 V in
   the 16 ohm ramp). Feeding the low sink from VPH to cut the cascode off
   slowed the 10 mW runs, because the raised sink node drove the handover's
   pass device backwards into the pair. The guard now opens the low gate's
   sink path with a switch in series with its cascode, and the source path
   on the nMOS side. At ss_cold that circuit still let 20.4 mA into VPL with
   222 mV of fold-back: the pair of the positive guard, a pMOS pair tailed
   from VPH, had only VPH - VPL = 0.81 V for its tail and input devices and
   never tripped, and the negative guard's nMOS pair had the same squeeze
   against VNH.

Guard pairs without headroom at ss_cold
   The pairs changed type. The positive guard compares OUT with VPL on an
   nMOS pair tailed from VNH, and its output is the current of the VPL side,
   mirrored into a 1.9 uA load, so it trips about 40 mV below VPL. The
   negative guard is its mirror image on a pMOS pair. The clip bench then
   gave no reverse current at tt, ss_cold and ff_hot, with 0.74, 0.19 and
   2.97 mV of fold-back.

Output step at enable
   When ENA rose, OUT stepped by 0.66 V at tt (0.78 V ss_cold, 0.55 V
   ff_hot) for about 3 us and drew tens of mA from VPH into 32 ohm, while
   the bias and the stage-1 output settled. The output stage is now held
   until DRIVE, 72 cycles after ENA, with V1 held at an idle replica and the
   class-AB control preset.

Release kick at DRIVE
   With all four output gates held at their off rails until DRIVE, the
   release kicked OUT by about 22 mV (28.5 mV with -3 mV of stage-1 offset
   at tt, 27.0 mV at ff_hot). At the release the class-AB loop senses no
   output current, drives both low gates hard and overshoots them (GPL to
   -0.6 V for -0.41 V at idle). Three circuits were tried at tt with -3 mV:
   holding the low gates at VPL and VNL instead of the high rails (39.3 mV),
   releasing the high gates 5 us after the low ones (45.0 mV, the low release
   alone), and leaving the high gates free (1.13 V). The low gates are now
   held at idle replicas until DRIVE: a diode-connected copy of each low
   device at 1/5 of its width, fed 80 uA from ENA to DRIVE, is switched onto
   the gate. The release then moves OUT by 0.2 mV. The largest step moves to
   ENA, where the gates leave their rails for the replica levels, the
   nMOS first, and where stage 2 is off for 5 us while V1 settles, so that
   the gate nodes push their 15 uA sources into the switches. Switches of
   16 um (nMOS) and 40 um (pMOS) bring it to 15.7 mV at tt, 10.5 mV at
   ss_cold and 21.3 mV at ff_hot.

V1 replica off by 39 mV
   A diode-connected copy of the stage-2 input device, fed from a 0.6 um
   wide sink, held V1 39 mV below its operating point at tt and 26 mV above
   it at ff_hot: the narrow sink gave 1.3 uA for 0.75 uA, and the diode sits
   at 0.6 V of drain voltage where the real device has 2.4 V. The release
   then stepped OUT by 52 mV. The replica now copies the input device with
   its mirror, a sink and a class-AB source, and a local loop sets its gate
   where the copied gate node balances.

Slow release of the output gates
   Releasing the gate hold-offs along a 5 us ramp, with V1 free from its
   start, let stage 1 integrate its offset on CM1 during the ramp, and the
   release stepped OUT by 53 mV. The gates, V1 and the class-AB preset are
   now released on the same edge.

Operating point of the loop bench through the transient fallback
   At 200 pF and -0.6 V, and at 200 pF and 0 V, gmin stepping failed on the
   channel and ngspice's 10 us transient fallback left the trim DAC
   reference 0.49 V off, OUT 13 mV away from its hold point, and a closed-
   loop step that moved OUT by -8 mV for +5 mV. The handover's off branches
   were held only by 2 uA bleeds, and the n-side stopped gmin and source
   stepping. The bleeds are 4 uA now, and the same points converge by gmin
   stepping at tt.

Clip bench stopping at the negative clip
   The 1.6 V tone stopped with "timestep too small" at 0.49 ms, as OUT came
   back through -VSW after the negative clip, on a static node of a level
   shifter. The same circuit passed that point in a run that saved every
   node. A 10 fF capacitor on every node (``cshunt``) let the run finish on
   the schematic. With the extracted core it stopped again, at 0.49 ms at tt
   and 0.40 ms at ff_hot, and the deck now runs KLU, which passes every
   corner. Without the shunt, the tone and the 16 ohm ramp both run KLU with
   a 50 ns step limit, which also resolves a ringing of a few MHz.

Gate-drive currents scaled with the handover current
   Raising IHO to 30 uA with every gate-node source and sink tripled to stay
   above it tripled gm2 and the class-AB gain: the loop through CM1 fell to
   -25 deg (a 645 mV limit cycle) and the class-AB sense loop to 11 deg.
   The gate nodes then took fixed 25 uA sources and sinks from the bias
   beside 19 uA class-AB sources, later cut to 5 uA and 12/2 um (output
   excursion at ENA, below).

Loop through CM1 ringing with 1 nF on OUT
   With 1 nF the output pole gm3/CL fell below the crossover gm2/CM2 of the
   loop that closes through CM1 around stage 2 and the output devices
   (-8 deg, 5.06 MHz, 28 mV peak to peak). The inner Miller capacitors are
   6.8 pF with 9.8 kohm lead resistors, and CM1 is 33 pF to keep the
   16 ohm margin above 55 deg.

V1 wound to VNH in a positive clip
   In a positive clip V1 went to -1.43 V and the class-AB output LB to
   1.0 V, and recovery took 14 to 23 us. A catch two VSG below VPH holds V1
   at -0.54 V and cut one recovery from 14.4 to 10.7 us.

DC sweep past -VSW
   The loop bench's DC sweep to the clip level found no operating point
   past -VSW, in 50 mV steps or started from the clipped end. A 200 us ramp
   of IN finds the clip level instead.

Output excursion at ENA with fixed gate-node currents
   With the 25 uA gate-node currents and 15/2 um class-AB sources, the
   enable rows read 26.2 mV at tt and 32.6 mV at ff_hot against 25 mV, the
   same for either stage-1 offset, and OUT reached -26 mV about 1.2 us
   after ENA, long before DRIVE. The VPL rail guard is now held off from
   ENA to DRIVE, the gate-node currents are 5 uA and the class-AB sources
   12/2 um. The rows read 14.5 to 17.5 mV, and the quiescent power fell
   from 1.43 to 1.17 mW at tt (1.74 mW at ff_hot for the model).

High nMOS on at idle at ff_hot
   The model's idle power at ff_hot was 2.42 mW against 1.9 mW. With
   IHO = 5 uA against about 58 uA of current on each gate node, the handover
   could not hold GNH off: it sat 0.54 V above VNH and the high nMOS drew
   about 190 uA from VPL to VNH, beside 4 x 34 uA in the fixed sources and
   sinks. With the gate-node currents at 5 uA and 12/2 um class-AB sources
   the high nMOS draws about 16 uA, and the figure is 1.74 mW.

Hold replica node drifting after DRIVE
   After DRIVE the V1 hold replica's node YR is left open at high gain. It
   drifted away from its operating point, and the loop bench's 16 ohm ramp
   to negative full scale stopped at tt with a time step too small. A pMOS
   gated by DRV_B (MPARK) holds YR at VPH after DRIVE.

Handover glitches that grow with IHO
   At 20 kHz and 10 mW into 32 ohm, THD was -67.3, -61.1 and -56.2 dB at
   IHO = 10, 20 and 30 uA (tt, schematic, 2 pF inner Miller). A larger tail
   turns the incoming low device on faster than the outgoing high device
   turns off, and the overlap steps OUT backwards by up to 13 mV. At 5 uA
   THD was -79.9 dB (-77.7 dB at ss_cold), so the slew limit of equation 36
   of the thesis does not bind there, and IHO is 5 uA.

Offset step after a clip
   After a negative clip OUT + IN read about -3 mV near IN = 0, against
   +3 mV before it, and the clip bench reported no recovery within its
   window (67.8 us at tt). It is no state of the circuit. The static
   operating point is unique (0.15 mV at OUT from either snapshot as
   nodeset), and the 3 mV is the closed loop's delay of about 0.34 us times
   the tone's slope, which changes sign with the slope. The bench took the
   median of OUT + IN near zero as the offset, which was one slope's lag.
   It now fits OUT + IN against dIN/dt near zero and takes the intercept,
   and the recovery at tt is 16.1 us.

Channel runs slowed by the fingered core
   With 200 fingers for each output device, Magic's extraction held 806
   transistor instances, and a THD run of the channel took about 230 s of
   one core at tt against 80 s before. Every finger of a device has the
   same four nets in a capacitance-only extraction, so the simulation
   netlist merges them into one instance with m fingers
   (``layout/merge_parallel.py``). THD+N at 10 mW into 32 ohm at tt read
   -98.1066 dB before and after the merge, and the run took 76 s.

2. Bias, trim DAC and comparator
--------------------------------

Comparator preamplifier in triode
   The tail was doubled to 10 uA with the 440 kohm loads kept, so the drains
   sat at +0.7 V with the pair in triode. The loads are now 220 kohm.

Metastable NAND output latch
   The NAND SR latch sat metastable at the operating point, drew about
   100 uA, and its state-dependent load on the regeneration nodes gave a
   -0.33 mV offset that followed the previous decision. Buffer inverters and
   a NOR latch cleared by EN_B replaced it; the systematic part is 0.6 uV.

Comparator offset of 0.287 mV at ff_hot
   The pair grew from 1000 to 1960 um2 and the latch inputs from 16 to
   64 um2, which gives 0.206 mV.

DAC read too early after enable
   Fifteen microseconds after enable the DAC gave 9 units for 32, because the
   reference gate nodes (about 20 pF each) slew slowly. The trim bench reads
   44 us after ENA, and the sequencer's 96-cycle wait covers it.

LSB drifting with temperature
   The first PTAT and VGS/R mix held too much VGS/R, and the LSB fell from
   0.61 to 0.56 mV over temperature. Mirror copies 0.5 um wide did not add
   linearly (narrow-width effect), so the shares are now 1 um wide and set by
   length.

DC trim search failing to converge
   A DC search by alterparam found no operating point of the enabled
   channel, a sweep by continuation failed at some codes and once converged
   to a wrong solution, and a transient paused to alter a source failed to
   resume at ss_cold. The search runs as one transient, with bench
   sample-and-hold elements that read the comparator's latched output (CMP,
   after lsdown) as the sequencer's flip-flops would. A 100 fF shunt on
   every node once stopped stalls at the enable and MUTE edges; it is gone,
   and a transient that stops is run again under KLU (meas/rerun.py).

Trim DAC weights built from m= copies
   The kit draws one mismatch per instance. It scales the threshold and
   mobility sigmas by 1/sqrt(m W L) but draws the 3 nm width and length
   errors once, unscaled, so an m-copy weight had fully correlated units and
   a shared width error (bit 5 about 1.3 times too wide in sigma). Every
   unit is now its own stack of four instances, and a trim run costs 1.85
   times as much.

Trim offset not repeating with a ringing replica
   A first replica loop of the V1 hold stayed active after DRIVE with only
   its own 2 pF, rang at 0.16 to 2.6 MHz, and put 1.5 mV of ripple on OUT.
   The raw offset then missed the 0.05 mV repeat check and every run took
   four times as long. The replica's input device now sits on V1 itself,
   and its loop is opened by the hold switch at DRIVE.

3. Level shifters and sequencer
-------------------------------

lsup margin at ss, -40 C, VHV at +10%
   With 0.5/2 um pull-ups it failed below 0.9 V of input swing, only 0.18 V
   under the 1.08 V required. Pull-ups of 0.3/3 um work down to 0.8 V.

System operating point
   The whole channel has no converging operating point, and the transient
   fallback stopped on a singular matrix in the handover. The system bench
   ramps the rails from zero over 2 us and starts with ``uic``.

System bench past its time limit
   The 1.4 ms run took about 35 CPU-minutes a corner and stopped at its time
   limit on a loaded machine. The tone now ends at its zero crossing at
   0.5 ms, the idle window is 0.55 to 0.8 ms, and the deck runs KLU with a
   relative tolerance of 1e-3, which takes 12 minutes a corner.

Trim bench at a relative tolerance of 1e-3
   To shorten CI, the trim deck was run at a relative tolerance of 1e-3. It
   gave the same offsets at tt in 40% of the time, but the second sample at
   ff_hot stopped with "timestep too small" at IN 2 us after ENA, with and
   without KLU. At 3e-4 that sample finished. The deck keeps the tolerance
   of the configuration (1e-4).

Trim stalls after ENA with the replica hold
   With the low gates held at their idle replicas, one of 90 trim samples in
   the CI run of 2026-12-22 (tt, sample 19) stopped with "timestep too small"
   at IN 2 us after ENA, as the ff_hot sample above did at 1e-3. The stop
   lies where stage 1's fold sinks come on and its tail falls by 0.8 V/us.
   Three attempts to remove it by solver settings, each rerun on 30 tt
   samples: KLU (sample 27 stopped at 8.20 us), KLU with 1 pA/V on every
   node (sample 14 at 8.15 us), and an ABSTOL of 100 pA (11 of 30 stopped).
   A stopped sample stopped at the same instant with step limits of 0.3 to
   0.45 us and with ITL4=100, and ran through with another solver, so the
   stop follows the solver's rounding along a sample's path. The trim bench
   is now a command bench (``meas/bench_trim.py``) that runs a stopped
   transient again with KLU, then with KLU and rshunt, and prints each
   attempt. At tt all 30 samples gave figures, sample 19 in its second
   attempt.

Stage-1 fold nodes collapsing after ENA
   The cause of the stop above lay in stage 1. Its sink bias BN charges
   about 4 pF of sink gates from a 2.5 uA diode, and until it is up the
   tail pulls FA, FB and TAIL to the top rail while XA floats. The fold
   nodes then drop by about 1.5 V within 0.2 us. One 1/1 um nMOS a side
   (drain TAIL, gate FA or FB, source BN) now lifts BN while a fold node is
   high, and is 0.7 V off in operation. At ff_hot the stops in 10.5 us runs
   went from 6 of 30 samples to none.

Stage-1 mirror in triode at ff_hot
   The trim bench read a raw offset of 2.3 to 3.8 mV on every ff_hot sample
   against a few tenths at tt. The stage-2 input device holds V1 only
   0.51 V below VPH at ff_hot, and the 16/16 um mirror load needed 0.94 V,
   so XMLB left saturation and stage 1's gain collapsed. The mirror is now
   48/8 um (0.38 V), and ff_hot reads -0.49 to 1.42 mV.

Trim offset not repeating at ss_cold
   Seven of 30 ss_cold samples failed the 0.05 mV repeat check. The repeat
   read came 3 us after a 16-LSB step of the code (8 mV at OUT), inside an
   underdamped class-AB tail of about 2.4 us period, and it averaged the
   only two time points in its window. The repeat state is now 6 us and
   each read averages 0.5 us over five placed points; the 90 samples repeat
   within 2.3 uV.

Trim sample stopping before DRIVE
   With the driver's gate-node currents at 5 uA, tt sample 27 stopped at
   13.8 us, between ENA and DRIVE, under KLU, the sparse solver and KLU with
   rshunt alike, each within 0.03 us of the others, while every node moved
   slowly at the 0.5 us step limit. With a 0.2 us step limit it ran through
   and read a raw offset of 0.195 mV. The bench now tries a 0.2 us step
   limit last.

Level shifters undefined while the supplies ramp (open)
   While DVDD - VNH is below a threshold, no lsup latch has a pull-down on,
   and at tt sample 7 of the trim bench ENAH, DRVH, MUTEH, CKH and C5 went to
   VPH between 1.2 and 1.75 us of the supply ramp. Holding EN low cannot
   prevent it. A skewed pull-up either fails to flip at ss_cold or undoes
   the active hold of both states, so lsup needs a power-on default or a
   stated order of the supplies.

Loop hold points at -0.6 V at ss_cold
   Started from the settled tt solution, the hold points at -0.6 V (16 ohm
   and 200 pF) and at +VSW into 200 pF at ss_cold still reached their
   operating point only through the transient fallback, and the step check
   rejected them (-3.8 mV for +4.98 mV) in the same CI run. Newton failed
   even from a settled transient of the same hold point, because nodes that
   only off devices touch (the low gates' idle replicas after DRIVE, the
   class-AB replica node SNLC) carry no more than their leakage at -40 C.
   With 1 pA/V from every node to ground (rshunt) and the default sparse
   solver, every hold point converges, directly or by gmin stepping, from
   OUT at its hold level alone, and the table of 300 node voltages is gone. KLU with rshunt still failed at
   0 V into 200 pF at ff_hot.

Clip and THD transients stopping at the D5 level shifter
   At the crossings with the rail pairs apart and with passives against
   transistors, the 32 ohm clip tone (X4, X5, X6) and the 10 mW THD tone
   (X4, X7) stopped with "timestep too small" at C5 or inside the level
   shifter of trim bit D5, which is static in both benches. With 100 fF on
   every node in place of 10 fF (clip) or none (THD), all of these ran
   through and met their rows, and the three corners of CI kept their THD+N
   within 0.1 dB, but the clip tone at X7 now stops at 0.74 ms at the same
   level shifter. Its X node is held high only by a 0.3/3 um pull-up; the
   cause was not found, and X7 stays a listed miss in doc/crossings.rst.
   lsup now holds both nodes through 0.5/0.6 um pull-ups against 12 um
   pull-downs (51 uA of pull-up at ss_cold), and no deck adds node
   capacitance, but the stops still name nodes of the D5 level shifter at
   rest. With the D5 level shifter replaced by ideal sources the THD stop
   at X7 went away, and a 0.1 us step limit lets it through.

Trim sample cost
   A trim sample took about two minutes of CPU. Most time points fall on
   the edges, so shorter settled stretches save little: with DRIVE 10 us
   after ENA, 2.5 us a bit and 3 us a state the transient ends at 63 us in
   place of 132 us, and a sample takes 85 to 115 s. The first read waits
   until 36 us, because the DAC reference slews for about 27 us after ENA
   at ss_cold.
   Three quarters of the device evaluations were then the trim DAC's unit
   transistors. Each weight is now one multi-finger device a stack level,
   whose mismatch the kit scales by the whole area as it would the units'.
   With KLU first and seven saved vectors a sample takes 22 to 32 s.

Comparator search stopping at the clock edge
   Without the 10 fF shunt, one mismatch sample in 30 at ff_hot stopped at
   the clock edge on a bias node at rest, and the stopped sample moved with
   the solver (default, KLU, a 2 ns step limit). The comparator bench runs
   a stopped search again under the next solver.

d_cosim outputs before the first event
   d_cosim holds its outputs at 0 until the first input event (the first
   clock edge), so MUTE reads 0 and CODE 0 while EN is low. This is harmless
   while the channel is powered down, but the reset test must drive EN from
   an unknown level to 0 to see a reset edge.

4. Channel model
----------------

Second pole fitted from the margin alone
   The first fit set CM2 from the transistors' phase margin with gm2 at its
   450 uS target. That gave 36.6 pF, a slow inner loop, and the model's
   THD at 10 mW into 32 ohm came out 2 dB above the transistors' at tt.
   CM2 now keeps its drawn 8 pF (four 2 pF capacitors) and gm2 is the
   value that gives the model the transistors' margin, 94.6 uS at tt. An
   output-gate lag in place of a lower gm2 moved the margin by less than
   2 degrees, because the inner Miller loop wraps it.

High-stage step as a voltage at V2
   The change of drive from the low to the high devices was first a voltage
   offset at V2 (0.13 V at tt). The model's V2 then had to slew across the
   handover within about a microsecond, and the model showed odd harmonics
   near -100 dB that the transistors do not have (-113 to -134 dB). As a
   current at V2, like the switching current of thesis equation 30, the
   model's harmonics follow the transistors' to within 5 dB up to the
   tenth.

Model bench stopped by a gain error
   A channel whose gain is 7 % off delivered 11.5 mW for a 10 mW tone, and
   the level check stopped the bench before any comparison. The source is
   now set from the DC gain of the block sweep, so that model and
   transistors both deliver 10 mW.

Switching current reduced tenfold
   With the handover's bias reference at a tenth of its current, the
   fitted switching currents fell from 0.33 uA to 0.03 uA, and THD+N at
   10 mW into 32 ohm at tt did not move (-91.29 dB), because the gain
   network's second harmonic dominates there. The model follows a change
   that the DC sweep sees, so a planted fault must reach a row on a figure
   that moves, such as the model's quiescent power.

A faulted channel that cannot deliver the tone
   With the class-AB idle reference planted four times too strong, the
   fitted model's output gain fell to 6 mS, its V2 clamp held the output
   at 0.31 V, and the model bench stopped on the level check before it
   printed the model's quiescent power (33 mW at tt). The bench now prints
   the fitted figures first, and a tone short of 10 mW leaves only the
   THD+N figures out, so that the agreement row has no value and fails.
   At ff_hot the faulted loop's margin was beyond any gm2 of the model, so
   the fit itself stopped before the quiescent power was printed, and
   signoff counted the row as an error under that fault. The bench now
   prints the idle power from the idle transient before any loop or THD+N
   run, and a failed fit or comparison leaves only the later figures out
   while the bench exits normally. Under the fault the model's quiescent
   power reads 2.6 to 57 mW over the three corners (``signoff run
   signoff/hpdrv.toml --only faults``, 2026-12-23), so the fault is caught at
   every corner.
