v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
outstage.sch : low and high output stages
============================================================} -200 -600 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -260 0 0 {name=p1 lab=GPL}
C {devices/ipin.sym} -200 -320 0 0 {name=p2 lab=GPH}
C {devices/ipin.sym} -200 260 0 0 {name=p3 lab=GNL}
C {devices/ipin.sym} -200 320 0 0 {name=p4 lab=GNH}
C {devices/iopin.sym} 1950 0 0 0 {name=p5 lab=OUT}
C {devices/opin.sym} 1950 -160 0 0 {name=p6 lab=ISU}
C {devices/opin.sym} 1950 160 0 0 {name=p7 lab=ISD}
C {devices/iopin.sym} -200 -420 0 1 {name=p8 lab=VPH}
C {devices/iopin.sym} -200 420 0 1 {name=p9 lab=VNH}
C {devices/iopin.sym} -200 -360 0 1 {name=p10 lab=VPL}
C {devices/iopin.sym} -200 360 0 1 {name=p11 lab=VNL}
N -200 -420 1360 -420 {lab=VPH}
N -200 -360 1120 -360 {lab=VPL}
N -200 360 1120 360 {lab=VNL}
N -200 420 1360 420 {lab=VNH}
N 160 0 1950 0 {lab=OUT}

T {Output devices} 280 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -260 0 0 {name=MPL l=0.45u w=1160u ng=200 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 -260 0 1 {name=l1 lab=VPH}
N 320 -260 400 -260 {lab=VPH}
T {11.3 mA at VDS = 0.18 V
slow and hot, low rails;
200 fingers, each the
width of its replica} 340 -212 0 0 0.2 0.2 {}
N 320 -360 320 -290 {lab=VPL}
N -200 -260 280 -260 {lab=GPL}
N 320 -230 320 0 {lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -260 0 0 {name=MPH l=0.45u w=600u ng=200 m=1 model=sg13_hv_pmos spiceprefix=X}
T {40 mA at VDS = 0.75 V,
slow and cold;
200 fingers, each the
width of its replica} 800 -212 0 0 0.2 0.2 {}
N 780 -420 780 -290 {lab=VPH}
N 780 -290 780 -260 {lab=VPH}
N -200 -320 620 -320 {lab=GPH}
N 620 -320 620 -230 {lab=GPH}
N 620 -260 740 -260 {lab=GPH}
N 780 -230 780 0 {lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 260 0 0 {name=MNL l=0.45u w=270u ng=200 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 260 0 1 {name=l2 lab=VNH}
N 320 260 400 260 {lab=VNH}
T {11.3 mA at VDS = 0.18 V
slow and hot, low rails;
200 fingers, each the
width of its replica} 340 190 0 0 0.2 0.2 {}
N 320 290 320 360 {lab=VNL}
N -200 260 280 260 {lab=GNL}
N 320 0 320 230 {lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 260 0 0 {name=MNH l=0.45u w=180u ng=200 m=1 model=sg13_hv_nmos spiceprefix=X}
T {40 mA at VDS = 0.75 V
slow and cold, with margin;
200 fingers, each the
width of its replica} 800 190 0 0 0.2 0.2 {}
N 780 260 780 290 {lab=VNH}
N 780 290 780 420 {lab=VNH}
N -200 320 620 320 {lab=GNH}
N 620 320 620 230 {lab=GNH}
N 620 260 740 260 {lab=GNH}
N 780 0 780 230 {lab=OUT}

T {Miller compensation} 20 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 160 -200 0 0 {name=RZPL w=1u l=38u model=rppd body=VNH spiceprefix=X b=0 m=1}
T {nulling resistor
9.8 kohm, lead at 1 nF} 145 -215 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 -110 0 0 {name=CPL model=cap_cmim w=67.3u l=67.3u m=1 spiceprefix=X}
T {inner Miller 6.8 pF} 145 -75 0 1 0.2 0.2 {}
N 160 -260 160 -230 {lab=GPL}
N 160 -170 160 -140 {lab=ZPL}
N 160 -80 160 0 {lab=OUT}
C {devices/lab_wire.sym} 160 -155 0 0 {name=l3 sig_type=std_logic lab=ZPL}
C {sg13g2_pr/rppd.sym} 620 -200 0 0 {name=RZPH w=1u l=38u model=rppd body=VNH spiceprefix=X b=0 m=1}
T {nulling resistor
9.8 kohm, lead at 1 nF} 605 -215 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 -110 0 0 {name=CPH model=cap_cmim w=67.3u l=67.3u m=1 spiceprefix=X}
T {inner Miller 6.8 pF} 605 -75 0 1 0.2 0.2 {}
N 620 -170 620 -140 {lab=ZPH}
N 620 -80 620 0 {lab=OUT}
C {devices/lab_wire.sym} 620 -155 0 0 {name=l4 sig_type=std_logic lab=ZPH}
C {sg13g2_pr/rppd.sym} 160 200 2 1 {name=RZNL w=1u l=38u model=rppd body=VNH spiceprefix=X b=0 m=1}
T {nulling resistor
9.8 kohm, lead at 1 nF} 145 185 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 110 2 1 {name=CNL model=cap_cmim w=67.3u l=67.3u m=1 spiceprefix=X}
T {inner Miller 6.8 pF} 145 64 0 1 0.2 0.2 {}
N 160 260 160 230 {lab=GNL}
N 160 170 160 140 {lab=ZNL}
N 160 80 160 0 {lab=OUT}
C {devices/lab_wire.sym} 160 155 0 0 {name=l5 sig_type=std_logic lab=ZNL}
C {sg13g2_pr/rppd.sym} 620 200 2 1 {name=RZNH w=1u l=38u model=rppd body=VNH spiceprefix=X b=0 m=1}
T {nulling resistor
9.8 kohm, lead at 1 nF} 605 185 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 110 2 1 {name=CNH model=cap_cmim w=67.3u l=67.3u m=1 spiceprefix=X}
T {inner Miller 6.8 pF} 605 64 0 1 0.2 0.2 {}
N 620 170 620 140 {lab=ZNH}
N 620 80 620 0 {lab=OUT}
C {devices/lab_wire.sym} 620 155 0 0 {name=l6 sig_type=std_logic lab=ZNH}

T {Current sense replicas} 1080 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -260 0 0 {name=MRPL l=0.45u w=5.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -260 0 0 {name=l7 lab=GPL}
C {devices/lab_pin.sym} 1200 -260 0 1 {name=l8 lab=VPH}
T {replica, 1/200
of the low pMOS} 1140 -212 0 0 0.2 0.2 {}
N 1120 -260 1200 -260 {lab=VPH}
N 1120 -360 1120 -290 {lab=VPL}
N 1120 -230 1120 -160 {lab=ISU}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -260 0 0 {name=MRPH l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -260 0 0 {name=l9 lab=GPH}
T {replica, 1/200
of the high pMOS} 1380 -212 0 0 0.2 0.2 {}
N 1360 -420 1360 -290 {lab=VPH}
N 1360 -290 1360 -260 {lab=VPH}
N 1360 -230 1360 -160 {lab=ISU}
N 1120 -160 1950 -160 {lab=ISU}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 260 0 0 {name=MRNL l=0.45u w=1.35u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 260 0 0 {name=l10 lab=GNL}
C {devices/lab_pin.sym} 1200 260 0 1 {name=l11 lab=VNH}
T {replica, 1/200
of the low nMOS} 1140 190 0 0 0.2 0.2 {}
N 1120 260 1200 260 {lab=VNH}
N 1120 290 1120 360 {lab=VNL}
N 1120 230 1120 160 {lab=ISD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 260 0 0 {name=MRNH l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 260 0 0 {name=l12 lab=GNH}
T {replica, 1/200
of the high nMOS} 1380 190 0 0 0.2 0.2 {}
N 1360 260 1360 290 {lab=VNH}
N 1360 290 1360 420 {lab=VNH}
N 1360 230 1360 160 {lab=ISD}
N 1120 160 1950 160 {lab=ISD}

C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -100 0 0 {name=MKU l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -100 0 0 {name=l13 lab=VNL}
C {devices/lab_pin.sym} 1640 -100 0 1 {name=l14 lab=VPH}
C {devices/lab_pin.sym} 1560 -40 0 1 {name=l15 lab=VNH}
T {holds the sense node
below VPL at full load} 1700 -110 0 0 0.2 0.2 {}
N 1560 -160 1560 -130 {lab=ISU}
N 1560 -100 1640 -100 {lab=VPH}
N 1560 -70 1560 -40 {lab=VNH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 100 0 0 {name=MKD l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l16 lab=VPL}
C {devices/lab_pin.sym} 1640 100 0 1 {name=l17 lab=VNH}
C {devices/lab_pin.sym} 1560 40 0 1 {name=l18 lab=VPH}
T {holds the sense node
above VNL at full load} 1700 88 0 0 0.2 0.2 {}
N 1560 40 1560 70 {lab=VPH}
N 1560 100 1640 100 {lab=VNH}
N 1560 130 1560 160 {lab=ISD}
