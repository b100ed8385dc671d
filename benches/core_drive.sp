* low output stage drive at |VDS| = 0.18 V, gates fully on from the high rails
* ============================================================================
* core_drive.sp : low pMOS and low nMOS current near their rails
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vph    VPH    0     {vdd}
vnh    VNH    0     {-vdd}
vpl    VPL    0     {vlv}
vnl    VNL    0     {-vlv}

* ----------------------------------------------------------------------------
* Low pMOS on: GPL at VNH, every other output device off
* ----------------------------------------------------------------------------
vgpl1  GPL1   0     {-vdd}
vgph1  GPH1   0     {vdd}
vgnl1  GNL1   0     {-vdd}
vgnh1  GNH1   0     {-vdd}
vout1  OUT1   0     {vlv - 0.18}
visu1  ISU1   0     {-vdd + 0.6}
visd1  ISD1   0     {vdd - 0.6}
xpull  GPL1 GPH1 GNL1 GNH1 OUT1 ISU1 ISD1 VPH VNH VPL VNL  outstage

* ----------------------------------------------------------------------------
* Low nMOS on: GNL at VPH, every other output device off
* ----------------------------------------------------------------------------
vgpl2  GPL2   0     {vdd}
vgph2  GPH2   0     {vdd}
vgnl2  GNL2   0     {vdd}
vgnh2  GNH2   0     {-vdd}
vout2  OUT2   0     {-vlv + 0.18}
visu2  ISU2   0     {-vdd + 0.6}
visd2  ISD2   0     {vdd - 0.6}
xpush  GPL2 GPH2 GNL2 GNH2 OUT2 ISU2 ISD2 VPH VNH VPL VNL  outstage

.op

.control
run
let low_pmos_ma = i(vout1) * 1000
let low_nmos_ma = -i(vout2) * 1000
let low_drive_ma = low_pmos_ma
if low_nmos_ma < low_pmos_ma
  let low_drive_ma = low_nmos_ma
end
echo "low_pmos_ma = $&low_pmos_ma"
echo "low_nmos_ma = $&low_nmos_ma"
echo "low_drive_ma = $&low_drive_ma"
.endc

.end
