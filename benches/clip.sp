* clip : low-rail reverse current, fold-back and recovery at clipping
* ============================================================================
* clip.sp : overdrive of the channel, 32 ohm tone and 16 ohm ramp
* ============================================================================

.include $ROOT/spice/amp.spice
.include $ROOT/spice/channel.spice

* The 1 Tohm shunt lets both operating points (32 ohm and 16 ohm) converge
* by gmin stepping, without the transient fallback. Both transients stop
* now and then with "timestep too small" as OUT leaves a negative clip,
* naming a node of the D5 level shifter although it is at rest. Under KLU
* with a 50 ns step limit both ran through at tt, ss_cold and ff_hot, and
* 50 ns also resolves a ringing of a few MHz after a clip.
.option rshunt=1e12 klu

.param dvdd      = {-vdd + vdig}
.param tone_peak = 1.6
.param ramp_peak = 0
.param load      = 32

* ----------------------------------------------------------------------------
* Supplies and sequencer-level pins, code 32, unmuted
* ----------------------------------------------------------------------------
vph     VPH     0  {vdd}
vnh     VNH     0  {-vdd}
vpl     VPL     0  {vlv}
vnl     VNL     0  {-vlv}
vdig    DVDD    0  {dvdd}
vd5     D5      0  {dvdd}
vd4     D4      0  {-vdd}
vd3     D3      0  {-vdd}
vd2     D2      0  {-vdd}
vd1     D1      0  {-vdd}
vd0     D0      0  {-vdd}
vmute   MUTE    0  {-vdd}
vena    ENA     0  {dvdd}
vdrive  DRIVE   0  {dvdd}
vclk    CMPCLK  0  {-vdd}

* ----------------------------------------------------------------------------
* Channel, overdrive and load
* ----------------------------------------------------------------------------
xch     IN OUT 0 VPH VNH VPL VNL DVDD D5 D4 D3 D2 D1 D0 MUTE ENA DRIVE CMPCLK CMP
+       channel
rl      OUT     0  {load}

* Both drives sit in series, and each run sets the other one to zero.
vtone   INS     INR  sin(0 {tone_peak} 1k 50u)
vramp   INR     0    pwl(0 0 0.5m {ramp_peak} 1.5m {-ramp_peak} 2m 0)
rsig    INS     IN   50

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* The tone starts after the settling time and is kept for one full cycle and
* a little more, because the first point written may fall just after tstart.
.control
save v(in) v(out) i(vpl) i(vnl)
tran 0.5u 1.06m 50u 50n
wrdata clip_tone.txt v(in) v(out) i(vpl) i(vnl)

* 16 ohm ramp, 0.5 ms a leg
alterparam tone_peak = 0
alterparam ramp_peak = 1.3
alterparam load = 16
reset
save v(in) v(out) i(vpl) i(vnl)
tran 1u 2m 0 50n
wrdata clip_ramp.txt v(in) v(out) i(vpl) i(vnl)
.endc
.end
