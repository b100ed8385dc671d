* sequencer RTL through d_cosim against the channel and comparator models
* ============================================================================
* sequencer.sp : calibration sequence on the channel model
* ============================================================================
* The model bench's command writes the case first: the rails (vdd, vlv,
* vdig), the output offset (vos_out), the EN waveform (EN_PWL) and the stop
* time. The trim code moves OUT by 0.5 mV a step, so the decisions follow the
* model's own settling, not a table.

.param dvdd = {-vdd + vdig}

* ----------------------------------------------------------------------------
* Supplies, clock and enable
* ----------------------------------------------------------------------------
vph     VPH     0  {vdd}
vnh     VNH     0  {-vdd}
vpl     VPL     0  {vlv}
vnl     VNL     0  {-vlv}
vdig    DVDD    0  {dvdd}

* rising edges at 0.25 us + k us
vclk    CLK_S   0  pulse({-vdd} {dvdd} 0.25u 5n 5n 495n 1u)
rclk    CLK_S   CLK 100
ren     EN_S    EN  100
cclk    CLK     VNH 20f
cen     EN      VNH 20f

* ----------------------------------------------------------------------------
* Channel and comparator models
* ----------------------------------------------------------------------------
* the offset at SUM that gives vos_out at OUT, noise gain 1 + Rf/(Rin + 50 ohm)
.model chm channel_model vos = {vos_out / (1 + 10e3 / (10e3 + 50))}
.model cmpm comparator_model

nch     IN OUT 0 VPH VNH VPL VNL DVDD D5 D4 D3 D2 D1 D0 MUTE ENA DRIVE  chm
ncmp    OUT 0 CMPCLK CMP DVDD VNH                                      cmpm
rin     IN      0  50
rl      OUT     0  32

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
* one threshold and no unknown band, because Icarus counts a spurious clock
* edge while an input sits in that band
ainputs [%vd(CLK VNH) %vd(EN VNH) %vd(CMP VNH)] [clk_d en_d cmp_d] seq_inputs
.model seq_inputs adc_bridge in_low={vdig / 2} in_high={vdig / 2}

asequencer [clk_d en_d cmp_d]
+ [ena_d drive_d mute_d code5_d code4_d code3_d code2_d code1_d code0_d cmpclk_d
+ ready_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]

aoutputs [ena_d drive_d mute_d code5_d code4_d code3_d code2_d code1_d code0_d
+ cmpclk_d ready_d]
+ [ENA DRIVE MUTE D5 D4 D3 D2 D1 D0 CMPCLK READY] seq_outputs
.model seq_outputs dac_bridge out_low={-vdd} out_high={dvdd}
+ t_rise=0.3n t_fall=0.3n
