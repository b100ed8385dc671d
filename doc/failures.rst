.. ===========================================================================
.. failures.rst : design failures met, with cause and fix
.. ===========================================================================

Design failures
===============

Each entry records a failure met while the first transistor cut of the
channel was brought up at the typical corner, its cause and its fix.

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

Fold-back at clipping (open)
   Above about 1.11 V into 32 ohm at tt the high pMOS saturates. The stage-2
   sink current then exceeds the class-AB pull-up plus IHO at the low gate,
   the low pMOS conducts about 25 mA backwards and OUT folds back to 0.88 V
   until the demand falls. A hard hold-off of the low gates removed it but
   stalled the channel transients, so it was taken out. No row covers
   clipping yet.

Output step at enable (open)
   When ENA rises, OUT steps by 0.66 V at tt (0.78 V ss_cold, 0.55 V
   ff_hot) for about 3 us and draws tens of mA from VPH into 32 ohm, while
   the bias and the stage-1 output settle. The row ``enable_quiet`` holds it
   and stays pending.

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
   sample-and-hold elements on the preamplifier sign, and a 100 fF shunt on
   every node stops stalls at the enable and MUTE edges.

3. Level shifters and sequencer
-------------------------------

lsup margin at ss, -40 C, VHV at +10%
   With 0.5/2 um pull-ups it failed below 0.9 V of input swing, only 0.18 V
   under the 1.08 V required. Pull-ups of 0.3/3 um work down to 0.8 V.

System operating point
   The whole channel has no converging operating point, and the transient
   fallback stopped on a singular matrix in the handover. The system bench
   ramps the rails from zero over 2 us and starts with ``uic``.

d_cosim outputs before the first event
   d_cosim holds its outputs at 0 until the first input event (the first
   clock edge), so MUTE reads 0 and CODE 0 while EN is low. This is harmless
   while the channel is powered down, but the reset test must drive EN from
   an unknown level to 0 to see a reset edge.
