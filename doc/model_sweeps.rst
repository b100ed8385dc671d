.. ===========================================================================
.. model_sweeps.rst : sweeps of the channel model and the stereo pair
.. ===========================================================================

Channel model sweeps
====================

1. Model and cards
------------------

The Verilog-A model of the channel (``model/channel.va``) follows section 3
of the thesis "Class-G Headphones Amplifier". It holds gm1 with CM1, gm2 with
CM2 and an output stage whose low and high shares are steered around +/-VSW,
with the switching current of equation 30, supply currents drawn from the
rail in use, input noise and offset. The model bench fits its parameters at
one corner and load from block runs of the transistors, and the card it
writes (``.model channel_fit channel_model``) is what every sweep below
runs on. All runs are at tt (VHV = 1.5 V, VLV = 0.6 V, 27 C).

Every table and figure in sections 1 to 6 is written by the make target
named under it, which replaces its own part of this document, a failure
included. ``make sweeps`` runs them all after the fit, and none of them is
part of ``make all`` or ``make test``. The fit runs the model bench twice
(``signoff sim signoff/hpdrv.toml model --corner tt``, once more with
``--at rload=16``) in ``build/sweeps``, and the sweeps run their decks there.

Into 16 ohm the transistors reach their output current limit inside the
bench's DC sweep of +/-0.95 V, and the bench's own fit stops ("the back end
lost its sign") because the flat ends dominate its polynomial. The fit target
therefore fits again on the same runs with the points above 85 % of a clipped
polarity's swing left out, and the model's current limit (section 2) stands
for them. Into 32 ohm nothing is left out, and the card equals the bench's.
The 16 ohm card fits V1 with a residual of 265 uV rms against 25 uV at 32 ohm,
and its sft_p sits at the fit's bound of -50 mV, so its handover is the
coarser of the two.

.. begin fit

The cards fitted at tt are summarised in the following table. The THD+N columns hold 10 mW at 1 kHz into the card's own load, from the transistors of the fit run and from the model on its card.

.. list-table::
   :header-rows: 1

   * - Load (ohm)
     - gm1 (uS)
     - gm2 (uS)
     - g3 (mS)
     - A1
     - iho_p / iho_n (uA)
     - Idle, both pairs (mA)
     - Points dropped
     - THD+N trans. (dB)
     - THD+N model (dB)
   * - 32
     - 204.1
     - 94.6
     - 103.2
     - 2598
     - 0.33 / -0.32
     - 0.589
     - 0
     - -91.2
     - -91.3
   * - 16
     - 202.9
     - 82.8
     - 126.1
     - 2605
     - 0.92 / -0.90
     - 0.587
     - 162
     - -90.0
     - -90.0

Made by ``make sweep-fit`` (``python3 -m meas.model_sweeps fit``).

.. end fit

2. Output current limit
-----------------------

The output current of the model is limited smoothly by the parameter imax, in
the pull-up and the pull-down alike. The limit is i / (1 + (i / imax)^8)^(1/8),
which leaves the drive within 0.4 % up to 0.65 imax and is flat above imax.
It acts beside the headroom term, which keeps the high stage 0.1 V (vsat)
from its rail. The default of imax is the smaller flat top of the transistors
in a DC sweep into 16 ohm at tt.

The model also holds its internal nodes V1 and V2 within the high rails, as
the circuit does. Without that bound they wound up to about 60 V and 24 kV
in a clip at 1 kHz, and OUT stayed at the rail for 0.1 ms after the input had
come back. The bound carries no current within the rails, so the fit and the
THD below clipping are unchanged.

.. begin limit

The following table gives the largest output of a DC sweep of IN to +/-1.6 V, from the transistors at tt and from the model on the card fitted at tt into the same load. The transistor current includes the current into Rf, as the model's output current does.

.. list-table::
   :header-rows: 1

   * - Load (ohm)
     - Side
     - Trans. OUT (V)
     - Trans. current (mA)
     - Model OUT (V)
     - Model load current (mA)
   * - 32
     - pull-up
     - 1.122
     - 35.2
     - 1.388
     - 43.4
   * - 32
     - pull-down
     - 1.163
     - 36.5
     - 1.388
     - 43.4
   * - 16
     - pull-up
     - 0.859
     - 53.8
     - 0.859
     - 53.7
   * - 16
     - pull-down
     - 0.894
     - 56.0
     - 0.859
     - 53.7

The smaller flat top into 16 ohm is 53.8 mA, which sets imax.

Made by ``make sweep-limit`` (``python3 -m meas.model_sweeps limit``).

.. end limit

Into 32 ohm the transistors clip at 1.12 V and 1.16 V, with 35 mA to 36 mA,
because the high devices are then in triode and their current falls with
their drain voltage. The model has one current limit and a fixed headroom,
so into 32 ohm it swings to 1.39 V. Its clipping power into 32 ohm is
therefore about 2 dB above that of the transistors.

3. THD+N against output power
-----------------------------

The model is driven with a 1 kHz tone through 50 ohm at powers from 0.01 mW,
five a decade, until THD+N rises through -40 dB. A bisection on the amplitude
then finds the 1 % point. THD comes from the transient over two whole cycles
after 0.5 ms, and THD+N adds the model's .noise output integrated from 20 Hz
to 20 kHz.

.. begin power

THD+N of the model at 1 kHz is given in the following table, each load on the card fitted at tt into that load. The noise column is the model's .noise output from 20 Hz to 20 kHz, and the 1 % column is the fundamental power at which THD+N rises through -40 dB.

.. list-table::
   :header-rows: 1

   * - Load (ohm)
     - Noise (uVrms)
     - 0.01 mW (dB)
     - 0.1 mW (dB)
     - 1 mW (dB)
     - 10 mW (dB)
     - 10 mW trans. (dB)
     - 1 % THD+N (mW)
   * - 32
     - 5.68
     - -69.9
     - -79.9
     - -89.7
     - -91.3
     - -91.2
     - 31.6
   * - 16
     - 5.68
     - -66.9
     - -76.9
     - -86.8
     - -90.0
     - -90.0
     - 24.2

.. figure:: model_thdn_power.png
   :width: 640px

   THD+N against output power at 1 kHz, channel model at tt on the card of each load, with the transistors at 10 mW. Made by ``make sweep-power`` (``python3 -m meas.model_sweeps power``).

Made by ``make sweep-power`` (``python3 -m meas.model_sweeps power``).

.. end power

Below 1 mW THD+N is the output noise against the signal. Into 16 ohm it
rises by about 3 dB between 4 mW and 6 mW, where the peak passes VSW (0.4 V,
5 mW into 16 ohm). The 1 % power into 16 ohm lies within 0.2 dB of the
transistors' DC limit of 0.859 V (23 mW for a sine whose peak meets it). Into 32 ohm the model reaches
1 % at 31.6 mW, whereas the transistors' DC limit of 1.12 V allows 19.7 mW, so
the 32 ohm curve above 20 mW is optimistic.

4. THD against frequency
------------------------

The model is driven at 31 frequencies from 20 Hz to 20 kHz, ten a decade, at
1 mW and 10 mW into 32 ohm, with the same THD window of two whole cycles after
0.5 ms. One transistor run stands beside it at 20 kHz and 10 mW. Its deck is
the circuit of the thd bench with the tone at 20 kHz, 0.2 ms of settling and
no noise analysis, run through the header and netlist of the 32 ohm fit.

.. begin frequency

THD of the model into 32 ohm on the card fitted at tt into 32 ohm is given in the following table, with the transistors at 10 mW beside it at 1 kHz (from the fit run) and at 20 kHz. The harmonics are counted to the tenth.

.. list-table::
   :header-rows: 1

   * - Frequency (Hz)
     - 1 mW (dB)
     - 10 mW (dB)
   * - 20
     - -101.9
     - -92.0
   * - 100
     - -101.9
     - -92.0
   * - 1000
     - -101.9
     - -91.9
   * - 10000
     - -101.9
     - -89.6
   * - 20000
     - -100.9
     - -83.8
   * - 1000, transistors
     - 
     - -91.9
   * - 20000, transistors
     - 
     - -65.2

.. figure:: model_thd_frequency.png
   :width: 640px

   THD against frequency into 32 ohm, channel model at tt on the 32 ohm card, with the transistors at 10 mW. Made by ``make sweep-frequency`` (``python3 -m meas.model_sweeps frequency``).

Made by ``make sweep-frequency`` (``python3 -m meas.model_sweeps frequency``).

.. end frequency

Up to about 5 kHz the model's THD is flat, and it is set by the voltage
coefficient of the rppd gain network (kv), which the loop does not correct.
With kv set to 0 the model gives -114 dB at 1 kHz and 10 mW. Above 5 kHz the
loop gain falls, and the output stage and handover errors rise to -84 dB at
20 kHz. The transistors give -65 dB at 20 kHz, 19 dB more than the model. The
model has no late handover (thesis, section 3.2, equation 36), in which the
tail current IHO cannot slew the handover's gates as fast as OUT crosses
VSW, so its sweep is not a prediction above a few kHz at 10 mW.

5. Supply power against load power
----------------------------------

Supply power is the sum over VPH, VNH, VPL and VNL of each rail's voltage
times its mean current over two whole cycles of a 1 kHz tone. Load power is
the mean of OUT squared over the load, in the same window. The high-rail
amplifier is the same model and card with VPL tied to VPH and VNL to VNH, so
its idle current of the low pair flows across 3 V, and the sweeps run from
idle to the first grid power above 1 % THD.

.. begin supply

Supply power of the model at 1 kHz is given in the following table, class G against the same model with VPL tied to VPH and VNL to VNH, on the card fitted at tt into each load. The last row of each load is the highest grid power below 1 % THD in both.

.. list-table::
   :header-rows: 1

   * - Load (ohm)
     - Load power (mW)
     - Class G (mW)
     - High rails only (mW)
     - Saved (%)
   * - 32
     - idle
     - 1.04
     - 1.77
     - 41
   * - 32
     - 0.099
     - 1.99
     - 4.15
     - 52
   * - 32
     - 0.99
     - 4.05
     - 9.3
     - 56
   * - 32
     - 9.9
     - 22.9
     - 25.6
     - 10
   * - 32
     - 24.9
     - 37.6
     - 39.5
     - 5
   * - 16
     - idle
     - 1.04
     - 1.78
     - 41
   * - 16
     - 0.099
     - 2.38
     - 5.13
     - 54
   * - 16
     - 0.99
     - 5.29
     - 12.4
     - 57
   * - 16
     - 9.9
     - 28.6
     - 35.4
     - 19
   * - 16
     - 15.7
     - 38.9
     - 44.1
     - 12

.. figure:: model_supply_power.png
   :width: 640px

   Supply power against load power at 1 kHz, channel model at tt on the card of each load. Made by ``make sweep-supply`` (``python3 -m meas.model_sweeps supply``).

Made by ``make sweep-supply`` (``python3 -m meas.model_sweeps supply``).

.. end supply

Class G saves about 40 % at idle and over half of the supply power between
0.1 mW and 1 mW. Above the handover (2.5 mW into 32 ohm, 5 mW into 16 ohm)
the high rails carry the peaks, and the saving falls to 10 % at 10 mW into
32 ohm and 19 % into 16 ohm. The model adds
the whole output current to its idle current, whereas a class-AB stage
carries currents below its idle current without drawing more from the rails.
At the lowest powers (0.8 mA peak at 0.01 mW into 32 ohm) the model therefore
overstates the supply power of both amplifiers. The sequencer rail (DVDD) is
not counted, since the model draws nothing from it.

6. Stereo crosstalk
-------------------

Two channel models on the same card drive two 32 ohm earpieces whose returns
join and reach AGND through one resistance of 0.1 ohm, chosen for a jack
sleeve contact and its board trace. The headphone cable's common wire adds to it in
use. The driven channel delivers 10 mW, and the other has its input at AGND.

.. begin stereo

Crosstalk of the stereo pair is given in the following table, from two channel models on the card fitted at tt into 32 ohm, with both loads returned through 0.1 ohm to AGND. The left channel delivers 10 mW, and the right one has its input at AGND through the source resistance. Crosstalk is the right tone over the left one, across the earpieces and at the output pins.

.. list-table::
   :header-rows: 1

   * - Tone (Hz)
     - Left power (mW)
     - Across the loads (dB)
     - At the pins (dB)
   * - 1000
     - 9.84
     - -50.1
     - -169.0
   * - 10000
     - 9.84
     - -50.1
     - -142.0

Made by ``make sweep-stereo`` (``python3 -m meas.model_sweeps stereo``).

.. end stereo

Across the earpieces the crosstalk is the divider of the shared return,
20 log(0.1 / 32.1) = -50.1 dB, at both tones, and it scales with the return
resistance. At the output pins it is the model's output impedance alone.
The model has ideal rails and no coupling through supplies, substrate or
package, so these figures hold for the shared return only.

7. What the model leaves out
----------------------------

The model leaves out the following, and the sweeps above show where it
matters.

- The late handover of equation 36, which gives the transistors 19 dB more
  THD at 20 kHz and 10 mW into 32 ohm.
- The fall of the high devices' current with their drain voltage, so the
  model clips at 1.39 V into 32 ohm against 1.12 V.
- The class-AB sharing of small output currents within the idle current, so
  supply power is overstated at the lowest levels.
- Supply impedance, supply rejection and any coupling between channels other
  than the shared ground return.
- The other corners. Both cards are fitted at tt only.
