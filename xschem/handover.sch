v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
handover.sch : class-G handover pairs
============================================================} -300 -620 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -80 0 0 {name=p1 lab=OUT}
C {devices/ipin.sym} -300 -220 0 0 {name=p2 lab=VSWP}
C {devices/ipin.sym} -300 -40 0 0 {name=p3 lab=VSWN}
C {devices/iopin.sym} 2000 400 0 0 {name=p4 lab=SPL}
C {devices/iopin.sym} 2000 360 0 0 {name=p5 lab=SPH}
C {devices/iopin.sym} 2000 -20 0 0 {name=p6 lab=SNL}
C {devices/iopin.sym} 2000 40 0 0 {name=p7 lab=SNH}
C {devices/iopin.sym} -300 -270 0 1 {name=p8 lab=IB}
C {devices/ipin.sym} -300 -340 0 0 {name=p9 lab=ENA}
C {devices/iopin.sym} -300 -440 0 1 {name=p10 lab=VPH}
C {devices/iopin.sym} -300 440 0 1 {name=p11 lab=VNH}
N -300 -440 1380 -440 {lab=VPH}
N -300 440 1260 440 {lab=VNH}
N -300 -80 1300 -80 {lab=OUT}
N -300 -40 1220 -40 {lab=VSWN}

T {Reference and power-down} -40 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -340 0 0 {name=MEN l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down, shorts
the reference diode} -100 -410 0 1 0.2 0.2 {}
N -300 -340 -80 -340 {lab=ENA}
N -40 -440 -40 -370 {lab=VPH}
N -40 -370 -40 -340 {lab=VPH}
N -40 -310 -40 -270 {lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -340 0 1 {name=MB1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {5 uA reference diode} 110 -255 0 0 0.2 0.2 {}
N 180 -440 180 -370 {lab=VPH}
N 180 -370 180 -340 {lab=VPH}
N 180 -310 180 -270 {lab=IB}
N -300 -270 280 -270 {lab=IB}
N 280 -270 280 -340 {lab=IB}
N 220 -340 340 -340 {lab=IB}

T {High-side pair} 340 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -340 0 0 {name=MTP l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {IHO 5 uA} 400 -295 0 0 0.2 0.2 {}
N 380 -440 380 -370 {lab=VPH}
N 380 -370 380 -340 {lab=VPH}
N 380 -310 380 -180 {lab=TP}
N 280 -180 480 -180 {lab=TP}
C {devices/lab_wire.sym} 450 -180 0 0 {name=l1 sig_type=std_logic lab=TP}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -120 0 0 {name=MHP1 l=1u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {deep weak inversion,
2 delta near 0.16 V} 190 -150 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -120 0 1 {name=MHP2 l=1u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {deep weak inversion,
2 delta near 0.16 V} 580 -150 0 0 0.2 0.2 {}
N 280 -180 280 -150 {lab=TP}
N 480 -180 480 -150 {lab=TP}
N 280 -120 380 -120 {lab=VPH}
N 380 -120 480 -120 {lab=VPH}
N 380 -120 380 -145 {lab=VPH}
C {devices/lab_pin.sym} 380 -145 0 1 {name=l2 lab=VPH}
N 200 -80 200 -120 {lab=OUT}
N 200 -120 240 -120 {lab=OUT}
N -300 -220 560 -220 {lab=VSWP}
N 560 -220 560 -120 {lab=VSWP}
N 560 -120 520 -120 {lab=VSWP}
N 280 -90 280 270 {lab=XH}
N 480 -90 480 270 {lab=XL}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 300 0 0 {name=MKH l=8u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 240 300 0 0 {name=l3 lab=BN}
T {4 uA bleed,
dead zone, holds the
off branch at DC} 200 330 0 1 0.2 0.2 {}
N 280 300 280 330 {lab=VNH}
N 280 330 280 440 {lab=VNH}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 1 {name=MKL l=8u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 300 0 1 {name=l4 lab=BN}
T {4 uA bleed,
dead zone, holds the
off branch at DC} 540 330 0 0 0.2 0.2 {}
N 480 300 480 330 {lab=VNH}
N 480 330 480 440 {lab=VNH}
N 280 0 840 0 {lab=XH}
N 840 0 840 90 {lab=XH}
N 480 20 680 20 {lab=XL}
N 680 20 680 50 {lab=XL}
C {devices/lab_wire.sym} 420 0 0 0 {name=l5 sig_type=std_logic lab=XH}
C {devices/lab_wire.sym} 620 20 0 0 {name=l6 sig_type=std_logic lab=XL}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 80 0 0 {name=MPL l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 80 0 0 {name=l7 lab=VNH}
C {devices/lab_pin.sym} 740 80 0 1 {name=l8 lab=VPH}
T {pass, off while the
bleed takes the pair
current, long for
low leakage} 700 130 0 0 0.2 0.2 {}
N 680 80 740 80 {lab=VPH}
N 680 110 680 400 {lab=SPL}
N 680 400 2000 400 {lab=SPL}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 120 0 0 {name=MPH l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 120 0 0 {name=l9 lab=VNH}
C {devices/lab_pin.sym} 900 120 0 1 {name=l10 lab=VPH}
T {pass, off while the
bleed takes the pair
current, long for
low leakage} 860 170 0 0 0.2 0.2 {}
N 840 120 900 120 {lab=VPH}
N 840 150 840 360 {lab=SPH}
N 840 360 2000 360 {lab=SPH}

T {Low-side pair} 1120 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -340 0 0 {name=MB2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 960 -340 0 0 {name=l11 lab=IB}
T {5 uA into the
nMOS bias diode} 955 -300 0 1 0.2 0.2 {}
N 1000 -440 1000 -370 {lab=VPH}
N 1000 -370 1000 -340 {lab=VPH}
N 1000 -310 1000 270 {lab=BN}
C {devices/lab_wire.sym} 1000 160 0 0 {name=l12 sig_type=std_logic lab=BN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 300 0 1 {name=MB3 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nMOS bias diode} 940 330 0 1 0.2 0.2 {}
N 1000 300 1000 330 {lab=VNH}
N 1000 330 1000 440 {lab=VNH}
N 1040 300 1220 300 {lab=BN}
N 1000 240 1100 240 {lab=BN}
N 1100 240 1100 300 {lab=BN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 300 0 0 {name=MTN l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {IHO 5 uA} 1320 300 0 0 0.2 0.2 {}
N 1260 300 1260 330 {lab=VNH}
N 1260 330 1260 440 {lab=VNH}
N 1260 200 1260 270 {lab=TN}
N 1140 200 1380 200 {lab=TN}
C {devices/lab_wire.sym} 1330 200 0 0 {name=l13 sig_type=std_logic lab=TN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 120 0 1 {name=MHN2 l=1u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 120 0 0 {name=l14 lab=VNH}
T {deep weak inversion,
2 delta near 0.16 V} 1120 160 0 1 0.2 0.2 {}
N 1140 120 1080 120 {lab=VNH}
N 1140 150 1140 200 {lab=TN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 120 0 0 {name=MHN1 l=1u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 120 0 1 {name=l15 lab=VNH}
T {deep weak inversion,
2 delta near 0.16 V} 1400 160 0 0 0.2 0.2 {}
N 1380 120 1440 120 {lab=VNH}
N 1380 150 1380 200 {lab=TN}
N 1220 -40 1220 120 {lab=VSWN}
N 1220 120 1180 120 {lab=VSWN}
N 1300 -80 1300 120 {lab=OUT}
N 1300 120 1340 120 {lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -260 0 1 {name=MQL l=4u w=6.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4 uA bleed,
dead zone, holds the
off branch at DC} 1120 -215 0 1 0.2 0.2 {}
N 1140 -440 1140 -290 {lab=VPH}
N 1140 -290 1140 -260 {lab=VPH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -260 0 0 {name=MQH l=4u w=6.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4 uA bleed,
dead zone, holds the
off branch at DC} 1470 -310 0 0 0.2 0.2 {}
N 1380 -440 1380 -290 {lab=VPH}
N 1380 -290 1380 -260 {lab=VPH}
N 1180 -260 1260 -260 {lab=IB}
N 1260 -260 1340 -260 {lab=IB}
N 1260 -260 1260 -330 {lab=IB}
C {devices/lab_pin.sym} 1260 -330 0 1 {name=l16 lab=IB}
N 1140 -230 1140 90 {lab=YL}
N 1380 -230 1380 90 {lab=YH}
N 1380 -170 1540 -170 {lab=YH}
N 1540 -170 1540 -150 {lab=YH}
N 1140 -190 1760 -190 {lab=YL}
N 1760 -190 1760 -150 {lab=YL}
C {devices/lab_wire.sym} 1490 -170 0 0 {name=l17 sig_type=std_logic lab=YH}
C {devices/lab_wire.sym} 1700 -190 0 0 {name=l18 sig_type=std_logic lab=YL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -120 2 1 {name=MNH l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 -120 0 0 {name=l19 lab=VPH}
C {devices/lab_pin.sym} 1600 -120 0 1 {name=l20 lab=VNH}
T {pass, off while the
bleed takes the pair
current, long for
low leakage} 1560 -75 0 0 0.2 0.2 {}
N 1540 -120 1600 -120 {lab=VNH}
N 1540 -90 1540 40 {lab=SNH}
N 1540 40 2000 40 {lab=SNH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 -120 2 1 {name=MNL l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -120 0 0 {name=l21 lab=VPH}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l22 lab=VNH}
T {pass, off while the
bleed takes the pair
current, long for
low leakage} 1780 -75 0 0 0.2 0.2 {}
N 1760 -120 1820 -120 {lab=VNH}
N 1760 -90 1760 -20 {lab=SNL}
N 1760 -20 2000 -20 {lab=SNL}
