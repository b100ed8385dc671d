* ============================================================================
* hpdrv.spice : driver channel with its calibration sequencer
* ============================================================================

.subckt hpdrv IN OUT AGND VPH VNH VPL VNL DVDD CLK EN READY
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0

* ----------------------------------------------------------------------------
* Analog channel
* ----------------------------------------------------------------------------
xchannel IN OUT AGND VPH VNH VPL VNL DVDD CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ MUTE ENA DRIVE CMPCLK CMP channel

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
* One threshold and no unknown band on every input bridge, because Icarus
* counts a spurious clock edge while any input sits in that band.
ainputs [%vd(CLK VNH) %vd(EN VNH) %vd(CMP VNH)] [clk_d en_d cmp_d] seq_inputs
.model seq_inputs adc_bridge in_low={vdig/2} in_high={vdig/2}

* Nodes map onto the module's ports in declaration order, top bit first.
asequencer [clk_d en_d cmp_d]
+ [ena_d drive_d mute_d code5_d code4_d code3_d code2_d code1_d code0_d cmpclk_d
+ ready_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

aoutputs [ena_d drive_d mute_d code5_d code4_d code3_d code2_d code1_d code0_d
+ cmpclk_d ready_d]
+ [ENA DRIVE MUTE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CMPCLK READY] seq_outputs
.model seq_outputs dac_bridge out_low={-vdd} out_high={-vdd+vdig}
+ t_rise=0.3n t_fall=0.3n

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
cclk CLK VNH 20f
cen  EN  VNH 20f
ccmp CMP VNH 20f

.ends hpdrv
