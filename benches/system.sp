* system : whole channel with its sequencer, calibration and a 1 kHz tone

* ============================================================================
* system.sp : calibration, gain and idle power of hpdrv
* ============================================================================

.include $ROOT/spice/amp.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/hpdrv.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The rails ramp up from zero and the run skips the operating point (uic),
* because gmin and source stepping fail on the whole channel and the
* transient fallback leaves its latches in no defined state.
vph   VPH  0 pwl(0 0 2u {vdd})
vnh   VNH  0 pwl(0 0 2u {-vdd})
vpl   VPL  0 pwl(0 0 2u {vlv})
vnl   VNL  0 pwl(0 0 2u {-vlv})
vdvdd DVDD 0 pwl(0 0 2u {-vdd+vdig})

* ----------------------------------------------------------------------------
* Clock, enable and tone
* ----------------------------------------------------------------------------
* The clock is high from 9.25 to 9.75 us, so EN rises at 10 us between edges.
vclk  clk_s 0 pulse({-vdd} {-vdd+vdig} 0.25u 5n 5n 495n 1u)
rclk  clk_s CLK 100
ven   en_s  0 pwl(0 {-vdd} 10u {-vdd} 10.005u {-vdd+vdig})
ren   en_s  EN  100

* The tone plays from t = 0, through enable and calibration, and stops at its
* zero crossing at 0.5 ms so that the last 0.1 ms hold the idle channel alone.
* Idle power and offset were steady from 0.52 ms on at tt, and the post
* script checks that both halves of the idle window agree.
btone tone_s 0 v = time < 0.5e-3 ? 0.8 * sin(2 * pi * 1e3 * time) : 0
rtone tone_s IN 50

* ----------------------------------------------------------------------------
* Channel and load
* ----------------------------------------------------------------------------
xdut IN OUT 0 VPH VNH VPL VNL DVDD CLK EN READY CODE5 CODE4 CODE3 CODE2
+ CODE1 CODE0 hpdrv
rload OUT 0 32

.save v(IN) v(OUT) v(EN) v(READY) v(CODE5) v(CODE4) v(CODE3) v(CODE2)
+ v(CODE1) v(CODE0) v(VPH) v(VNH) v(VPL) v(VNL) v(DVDD)
+ i(vph) i(vnh) i(vpl) i(vnl) i(vdvdd)
+ v(xdut.MUTE) v(xdut.ENA) v(xdut.CMP) v(xdut.CMPCLK)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* KLU and a relative tolerance of 1e-3 in place of 1e-4 halve the run time.
* The bench reads mV on OUT and a gain to 0.1%, not distortion.
.option klu reltol=1e-3

* The run is resampled at 100 ns before it is written, which keeps the file
* near 10 MB and gives the post script a uniform grid.
.control
tran 100n 0.6m 0 100n uic
linearize v(IN) v(OUT) v(EN) v(READY) v(CODE5) v(CODE4) v(CODE3) v(CODE2)
+ v(CODE1) v(CODE0) v(VPH) v(VNH) v(VPL) v(VNL) v(DVDD)
+ i(vph) i(vnh) i(vpl) i(vnl) i(vdvdd)
wrdata system.txt v(IN) v(OUT) v(EN) v(READY) v(CODE5) v(CODE4) v(CODE3)
+ v(CODE2) v(CODE1) v(CODE0) v(VPH) v(VNH) v(VPL) v(VNL) v(DVDD)
+ i(vph) i(vnh) i(vpl) i(vnl) i(vdvdd)
.endc

.end
