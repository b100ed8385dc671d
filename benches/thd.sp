* THD at 1 kHz after 0.5 ms of settling, with the output noise
* ============================================================================
* thd.sp : 1 kHz distortion and output noise of the channel
* ============================================================================

.include $ROOT/spice/amp.spice
.include $ROOT/spice/channel.spice

* Gmin and source stepping fail on the channel at 16 ohm, and the fallback
* transient operating point leaves the trim reference in another state. A
* 1 Tohm shunt on every node lets the operating point converge directly.
.option rshunt=1e12

.param power     = {pout}
.param amplitude = {sqrt(2 * power * rload)}
.param dvdd      = {-vdd + vdig}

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
* Channel, tone and load
* ----------------------------------------------------------------------------
xch     IN OUT 0 VPH VNH VPL VNL DVDD D5 D4 D3 D2 D1 D0 MUTE ENA DRIVE CMPCLK CMP
+       channel
vsig    INS     0  dc 0 ac 1 sin(0 {amplitude} 1k)
rsig    INS     IN 50
rl      OUT     0  {rload}

.control
save v(out)
tran 0.5u 2.5m 0 0.5u
wrdata thd_tran.txt v(out)

* The transient's save list would leave .noise without data, so it is cleared.
delete all
noise v(out) vsig dec 20 10 30k
setplot noise1
wrdata thd_noise.txt onoise_spectrum
.endc
.end
