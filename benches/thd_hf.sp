* THD at 20 kHz, 10 mW into 32 ohm, through the handover
* ============================================================================
* thd_hf.sp : 20 kHz distortion of the channel
* ============================================================================

.include $ROOT/spice/amp.spice
.include $ROOT/spice/channel.spice

* Each handover crossing of a 20 kHz tone lasts well under a microsecond,
* so the step limit is 1/1000 of a cycle.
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
vsig    INS     0  sin(0 {amplitude} 20k)
rsig    INS     IN 50
rl      OUT     0  {rload}

* The distortion is read over the last two cycles, after 100 us. At tt it was
* steady to 0.01 dB from 50 us on, and the post script checks the cycle
* before the window. KLU shortened the run by a sixth.
.option klu

.control
save v(out)
tran 50n 200u 0 50n
wrdata thd_hf_tran.txt v(out)
.endc
.end
