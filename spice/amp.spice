* ============================================================================
* amp.spice : three-stage class-G amplifier
* ============================================================================
* The gate tracks from the driver to the drawn output core are estimates,
* because the driver is not drawn. The output bus inside the core comes with
* its extraction, and the channel carries the one estimate from the core to
* the pad.

.subckt amp SUM OUT AGND VPH VNH VPL VNL IB_S1 IB_DRV IB_HO ENA ENA_B DRV DRV_B

* ----------------------------------------------------------------------------
* Gain stages
* ----------------------------------------------------------------------------
xstage1   SUM AGND V1 IB_S1 ENA VPH VNH                        stage1
xdriver   V1 GPLD GPHD GNLD GNHD SPL SPH SNL SNH ISU ISD IB_DRV
+         ENA ENA_B DRV DRV_B OUT VPL VNL VPH VNH              driver

* ----------------------------------------------------------------------------
* Class-G output and handover
* ----------------------------------------------------------------------------
xout      GPL GPH GNL GNH OUT ISU ISD VPH VNH VPL VNL          outstage
xhandover OUT VSWP VSWN SPL SPH SNL SNH IB_HO ENA VPH VNH      handover
xvswitch  VSWP VSWN VPL VNL AGND VNH VPH ENA ENA_B         vswitch

* ----------------------------------------------------------------------------
* Outer Miller capacitor
* ----------------------------------------------------------------------------
* 33 pF: 20 pF left 58 deg into 16 ohm at typical. The 6.8 pF inner Miller
* capacitors that keep the loop through CM1 stable into 1 nF lower the second
* pole, and 33 pF holds the 16 ohm margin above 55 deg again.
xcm1      OUT V1 cap_cmim w=148.3e-6 l=148.3e-6 m=1

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
xwgpl     GPLD GPL VNH                                         amp_wire_gate
xwgph     GPHD GPH VNH                                         amp_wire_gate
xwgnl     GNLD GNL VNH                                         amp_wire_gate
xwgnh     GNHD GNH VNH                                         amp_wire_gate

.ends amp

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* 300 um of gate track from the driver to the output array (estimate)
.subckt amp_wire_gate A B SUB
r1  A B   30
c1  B SUB 60f
.ends amp_wire_gate
