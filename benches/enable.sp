* enable and output release with a stage-1 offset, tone on IN
* ============================================================================
* enable.sp : output at enable and release, offset at stage 1
* ============================================================================
* The offset must sit in series with the stage-1 input, which lies inside
* channel, so the deck builds the channel's analog path itself (bias, amp,
* fbnet, trimdac at code 32, comparator with lsdown, the same wire estimates)
* and drives the level-shifted pins as the sequencer would: ENA at 10 us,
* DRIVE 72 cycles of 1 MHz later, MUTE high throughout.

.include $ROOT/spice/amp.spice
.include $ROOT/spice/channel.spice

.param tena   = 10u
.param tdrive = {tena + 72u}
.param tstop  = {tdrive + 30u}
.param dvdd   = {-vdd + vdig}

.csparam tena  = {tena}
.csparam tstop = {tstop}

* ----------------------------------------------------------------------------
* Supplies ramp over 2 us, the run starts from zero (uic)
* ----------------------------------------------------------------------------
vph     VPH     0  pwl(0 0 2u {vdd})
vnh     VNH     0  pwl(0 0 2u {-vdd})
vpl     VPL     0  pwl(0 0 2u {vlv})
vnl     VNL     0  pwl(0 0 2u {-vlv})
vdig    DVDD    0  pwl(0 0 2u {dvdd})

* ----------------------------------------------------------------------------
* Level-shifted control pins, 5 ns edges through 100 ohm
* ----------------------------------------------------------------------------
vena    enas    0  pwl(0 0 2u {-vdd} {tena} {-vdd} {tena + 5n} {vdd})
rena    enas    ENA     100
venab   enabs   0  pwl(0 0 2u {vdd} {tena} {vdd} {tena + 5n} {-vdd})
renab   enabs   ENA_B   100
vdrv    drvs    0  pwl(0 0 2u {-vdd} {tdrive} {-vdd} {tdrive + 5n} {vdd})
rdrv    drvs    DRV     100
vdrvb   drvbs   0  pwl(0 0 2u {vdd} {tdrive} {vdd} {tdrive + 5n} {-vdd})
rdrvb   drvbs   DRV_B   100
vmute   MUTE    0  pwl(0 0 2u {vdd})
vmuteb  MUTE_B  0  pwl(0 0 2u {-vdd})
vck     CK      0  pwl(0 0 2u {-vdd})
vckb    CK_B    0  pwl(0 0 2u {vdd})

* ----------------------------------------------------------------------------
* Analog path of the channel, muted, code 32
* ----------------------------------------------------------------------------
* vos is the stage-1 input offset that the bench applies
vos     AOS     0  {vos}
xbias   ENA ENA_B IB_S1 IB_DRV IB_HO IB_CMP IB_DAC VPH VNH 0          bias
xamp    SUM_A OUT_A AOS VPH VNH VPL VNL IB_S1 IB_DRV IB_HO ENA ENA_B
+       DRV DRV_B                                                    amp
xfb     IN SUM OUT 0 MUTE MUTE_B VPH VNH                             fbnet
xdac    SUM VPH VNH VNH VNH VNH VNH VNH VPH VPH VPH VPH VPH
+       MUTE MUTE_B IB_DAC VPH VNH 0                                 trimdac
xcmp    OUT 0 CK CK_B MUTE MUTE_B IB_CMP CQ CQB VPH VNH              comparator
xlsd    CQB CMP DVDD VNH                                             lsdown
xw_out  OUT_A OUT VNH  wireload r=0.1 c=0.5p
xw_sum  SUM SUM_A VNH  wireload r=10 c=0.1p

* ----------------------------------------------------------------------------
* Tone from t = 0 and load
* ----------------------------------------------------------------------------
btone   tone_s  0  v = 0.8 * sin(2 * pi * 1e3 * time)
rtone   tone_s  IN 50
rload   OUT     0  32

.save v(out) v(in) v(xamp.v1)

* KLU and a 50 ns step limit cut the run to half. Against the sparse solver
* at 20 ns the largest |OUT| moved by 3 uV at tt.
.option klu

.control
tran 50n $&tstop 0 50n uic
let late   = time ge tena
let vmax   = vecmax(abs(v(out)) * late)
let last   = length(time) - 1
let reached = time[$&last]
if reached lt tstop - 1n
  echo "transient ended at $&reached s"
else
  let vout_cal_mv = vmax * 1e3
  echo "vout_cal_mv = $&vout_cal_mv"
end
.endc
.end
