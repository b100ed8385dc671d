* idle currents and DC transfer of the channel for the model fit
* ============================================================================
* model_blocks.sp : idle transient and DC sweep of the channel
* ============================================================================

.include $ROOT/spice/amp.spice
.include $ROOT/spice/channel.spice

* same 1 Tohm node shunt as the thd deck, for a direct operating point
.option rshunt=1e12

.param dvdd = {-vdd + vdig}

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
* Channel, DC input and load
* ----------------------------------------------------------------------------
xch     IN OUT 0 VPH VNH VPL VNL DVDD D5 D4 D3 D2 D1 D0 MUTE ENA DRIVE CMPCLK CMP
+       channel
vsig    INS     0  dc 0
rsig    INS     IN 50
rl      OUT     0  {rload}

.control
save v(out) v(in) v(xch.sum) v(xch.xamp.v1) i(vph) i(vnh) i(vpl) i(vnl)

* idle currents from a transient, never from the operating point
tran 0.5u 40u
wrdata model_idle.txt i(vph) i(vnh) i(vpl) i(vnl)

* 2.5 mV steps resolve the handover, about 10 mV wide
dc vsig -0.95 0.95 2.5m
wrdata model_dc.txt v(out) v(in) v(xch.sum) v(xch.xamp.v1) i(vph) i(vnh) i(vpl) i(vnl)
.endc
