* ============================================================================
* channel.spice : analog channel with level shifters, trim and comparator
* ============================================================================

* ----------------------------------------------------------------------------
* Estimated wire load, pi section to the substrate
* ----------------------------------------------------------------------------
.subckt wireload A B SUB r=1 c=100f
rwire  A B   {r}
ca     A SUB {c/2}
cb     B SUB {c/2}
.ends wireload

.subckt channel IN OUT AGND VPH VNH VPL VNL DVDD D5 D4 D3 D2 D1 D0 MUTE ENA DRIVE
+ CMPCLK CMP

* sequencer rail to the analog rails
xls_d5    D5     C5    C5B    DVDD VPH VNH lsup
xls_d4    D4     C4    C4B    DVDD VPH VNH lsup
xls_d3    D3     C3    C3B    DVDD VPH VNH lsup
xls_d2    D2     C2    C2B    DVDD VPH VNH lsup
xls_d1    D1     C1    C1B    DVDD VPH VNH lsup
xls_d0    D0     C0    C0B    DVDD VPH VNH lsup
xls_mute  MUTE   MUTEH MUTEH_B DVDD VPH VNH lsup
xls_ena   ENA    ENAH  ENAH_B DVDD VPH VNH lsup
xls_drv   DRIVE  DRVH  DRVH_B DVDD VPH VNH lsup
xls_clk   CMPCLK CKH   CKH_B  DVDD VPH VNH lsup

* bias and amplifier
xbias  ENAH ENAH_B IB_S1 IB_DRV IB_HO IB_CMP IB_DAC VPH VNH AGND bias
xamp   SUM_A OUT_A AGND VPH VNH VPL VNL IB_S1 IB_DRV IB_HO ENAH ENAH_B DRVH DRVH_B
+       amp

* gain network and trim into the summing node
xfb    IN SUM OUT AGND MUTEH MUTEH_B VPH VNH fbnet
xdac   SUM C5 C4 C3 C2 C1 C0 C5B C4B C3B C2B C1B C0B MUTEH MUTEH_B IB_DAC VPH VNH AGND trimdac

* offset comparator, powered while muted
xcmp   OUT AGND CKH CKH_B MUTEH MUTEH_B IB_CMP CQ CQB VPH VNH comparator
xlsd   CQB CMP DVDD VNH lsdown

* estimated wiring, dropped where a drawn block brings its own
xw_out OUT_A OUT VNH wireload r=0.1 c=0.5p
xw_sum SUM   SUM_A VNH wireload r=10 c=0.1p

.ends channel
