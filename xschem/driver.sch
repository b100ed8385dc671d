v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
driver.sch : second stage and class-AB control
============================================================} -400 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 120 0 0 {name=p1 lab=V1}
C {devices/opin.sym} 2700 60 0 0 {name=p2 lab=GPL}
C {devices/opin.sym} 2700 110 0 0 {name=p3 lab=GPH}
C {devices/opin.sym} 2700 160 0 0 {name=p4 lab=GNL}
C {devices/opin.sym} 2700 210 0 0 {name=p5 lab=GNH}
C {devices/iopin.sym} 2700 260 0 0 {name=p6 lab=SPL}
C {devices/iopin.sym} 2700 310 0 0 {name=p7 lab=SPH}
C {devices/iopin.sym} 2700 360 0 0 {name=p8 lab=SNL}
C {devices/iopin.sym} 2700 410 0 0 {name=p9 lab=SNH}
C {devices/ipin.sym} -400 250 0 0 {name=p10 lab=ISU}
C {devices/ipin.sym} -400 300 0 0 {name=p11 lab=ISD}
C {devices/iopin.sym} -400 350 0 1 {name=p12 lab=IB}
C {devices/ipin.sym} -400 0 0 0 {name=p13 lab=ENA}
C {devices/ipin.sym} -400 400 0 0 {name=p14 lab=ENA_B}
C {devices/ipin.sym} -400 450 0 0 {name=p15 lab=DRV}
C {devices/ipin.sym} -400 500 0 0 {name=p16 lab=DRV_B}
C {devices/ipin.sym} -400 550 0 0 {name=p17 lab=OUT}
C {devices/ipin.sym} -400 600 0 0 {name=p18 lab=VPL}
C {devices/ipin.sym} -400 650 0 0 {name=p19 lab=VNL}
C {devices/iopin.sym} -400 -140 0 1 {name=p20 lab=VPH}
C {devices/iopin.sym} -400 740 0 1 {name=p21 lab=VNH}

T {Second stage and gate drive} 0 -260 0 0 0.3 0.3 {}
N -400 -140 2080 -140 {lab=VPH}
N -400 740 2340 740 {lab=VNH}

C {sg13g2_pr/sg13_hv_pmos.sym} -20 0 0 0 {name=MOV1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down,
second stage off} 10 45 0 0 0.15 0.15 {}
N 0 -140 0 -30 {lab=VPH}
N 0 0 20 0 {lab=VPH}
N 20 0 20 -30 {lab=VPH}
N 20 -30 0 -30 {lab=VPH}
N -400 0 -40 0 {lab=ENA}
N 0 30 0 120 {lab=V1}
N -400 120 220 120 {lab=V1}
N 220 0 220 120 {lab=V1}

C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=M2 l=1u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {second stage 6.9 uA,
weak inversion for gm2} 270 45 0 0 0.15 0.15 {}
N 260 -140 260 -30 {lab=VPH}
N 260 0 280 0 {lab=VPH}
N 280 0 280 -30 {lab=VPH}
N 280 -30 260 -30 {lab=VPH}
N 260 30 260 550 {lab=D2}
C {devices/lab_wire.sym} 260 300 0 0 {name=l1 lab=D2}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 580 0 0 {name=MD2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {second stage
mirror input} 270 625 0 0 0.15 0.15 {}
N 220 580 220 520 {lab=D2}
N 220 520 260 520 {lab=D2}
N 220 580 220 680 {lab=D2}
N 220 680 2040 680 {lab=D2}
N 260 580 280 580 {lab=VNH}
N 280 580 280 610 {lab=VNH}
N 280 610 260 610 {lab=VNH}
N 260 610 260 740 {lab=VNH}

C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MGSP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {low pMOS off beyond VPL,
wins against the sink} 530 45 0 0 0.15 0.15 {}
N 480 0 440 0 {lab=GAP}
C {devices/lab_pin.sym} 440 0 0 0 {name=l2 lab=GAP}
N 520 -140 520 -30 {lab=VPH}
N 520 0 540 0 {lab=VPH}
N 540 0 540 -30 {lab=VPH}
N 540 -30 520 -30 {lab=VPH}
N 520 30 520 80 {lab=GPL}
N 520 80 780 80 {lab=GPL}

C {sg13g2_pr/sg13_hv_pmos.sym} 760 0 0 0 {name=MUPL l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {class-AB source 13 uA} 790 45 0 0 0.15 0.15 {}
N 740 0 700 0 {lab=LB}
C {devices/lab_pin.sym} 700 0 0 0 {name=l3 lab=LB}
N 780 -140 780 -30 {lab=VPH}
N 780 0 800 0 {lab=VPH}
N 800 0 800 -30 {lab=VPH}
N 800 -30 780 -30 {lab=VPH}
N 780 30 780 190 {lab=GPL}
N 780 110 860 110 {lab=GPL}
C {devices/lab_pin.sym} 860 110 0 1 {name=l4 lab=GPL}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 220 0 0 {name=MCPL l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode, cut off by
the handover current} 790 265 0 0 0.15 0.15 {}
N 740 220 700 220 {lab=CN}
C {devices/lab_pin.sym} 700 220 0 0 {name=l5 lab=CN}
N 780 220 860 220 {lab=VNH}
C {devices/lab_pin.sym} 860 220 0 1 {name=l6 lab=VNH}
N 780 250 780 370 {lab=SPLC}
C {devices/lab_wire.sym} 780 320 0 0 {name=l7 lab=SPLC}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 400 0 0 {name=MGXP l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {opens the low gate's
sink path beyond VPL} 790 445 0 0 0.15 0.15 {}
N 740 400 700 400 {lab=GAP}
C {devices/lab_pin.sym} 700 400 0 0 {name=l8 lab=GAP}
N 780 400 860 400 {lab=VNH}
C {devices/lab_pin.sym} 860 400 0 1 {name=l9 lab=VNH}
N 780 430 780 550 {lab=SPL}
N 780 500 860 500 {lab=SPL}
C {devices/lab_pin.sym} 860 500 0 1 {name=l10 lab=SPL}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 580 0 0 {name=MSPL l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {signal sink 13 uA} 790 625 0 0 0.15 0.15 {}
N 740 580 740 680 {lab=D2}
N 780 580 800 580 {lab=VNH}
N 800 580 800 610 {lab=VNH}
N 800 610 780 610 {lab=VNH}
N 780 610 780 740 {lab=VNH}

C {sg13g2_pr/sg13_hv_pmos.sym} 1020 0 0 0 {name=MUPH l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {class-AB source 13 uA} 1050 45 0 0 0.15 0.15 {}
N 1000 0 960 0 {lab=LB}
C {devices/lab_pin.sym} 960 0 0 0 {name=l11 lab=LB}
N 1040 -140 1040 -30 {lab=VPH}
N 1040 0 1060 0 {lab=VPH}
N 1060 0 1060 -30 {lab=VPH}
N 1060 -30 1040 -30 {lab=VPH}
N 1040 30 1040 190 {lab=GPH}
N 1040 110 1120 110 {lab=GPH}
C {devices/lab_pin.sym} 1120 110 0 1 {name=l12 lab=GPH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 220 0 0 {name=MCPH l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode, cut off by
the handover current} 1050 265 0 0 0.15 0.15 {}
N 1000 220 960 220 {lab=CN}
C {devices/lab_pin.sym} 960 220 0 0 {name=l13 lab=CN}
N 1040 220 1120 220 {lab=VNH}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l14 lab=VNH}
N 1040 250 1040 550 {lab=SPH}
N 1040 500 1120 500 {lab=SPH}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l15 lab=SPH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 580 0 0 {name=MSPH l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {signal sink 13 uA} 1050 625 0 0 0.15 0.15 {}
N 1000 580 1000 680 {lab=D2}
N 1040 580 1060 580 {lab=VNH}
N 1060 580 1060 610 {lab=VNH}
N 1060 610 1040 610 {lab=VNH}
N 1040 610 1040 740 {lab=VNH}

C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MOPH l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hold-off until DRV,
high pMOS off} 1310 45 0 0 0.15 0.15 {}
N 1260 0 1220 0 {lab=DRV}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=DRV}
N 1300 -140 1300 -30 {lab=VPH}
N 1300 0 1320 0 {lab=VPH}
N 1320 0 1320 -30 {lab=VPH}
N 1320 -30 1300 -30 {lab=VPH}
N 1300 30 1300 80 {lab=GPH}
N 1300 80 1040 80 {lab=GPH}

C {sg13g2_pr/sg13_hv_pmos.sym} 1540 0 0 0 {name=MUNH l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {class-AB source 13 uA} 1570 45 0 0 0.15 0.15 {}
N 1520 0 1480 0 {lab=LA}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l17 lab=LA}
N 1560 -140 1560 -30 {lab=VPH}
N 1560 0 1580 0 {lab=VPH}
N 1580 0 1580 -30 {lab=VPH}
N 1580 -30 1560 -30 {lab=VPH}
N 1560 30 1560 370 {lab=SNH}
N 1560 110 1640 110 {lab=SNH}
C {devices/lab_pin.sym} 1640 110 0 1 {name=l18 lab=SNH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 400 0 0 {name=MCNH l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, cut off by
the handover current} 1570 445 0 0 0.15 0.15 {}
N 1520 400 1480 400 {lab=CP}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l19 lab=CP}
N 1560 400 1640 400 {lab=VPH}
C {devices/lab_pin.sym} 1640 400 0 1 {name=l20 lab=VPH}
N 1560 430 1560 550 {lab=GNH}
N 1560 500 1640 500 {lab=GNH}
C {devices/lab_pin.sym} 1640 500 0 1 {name=l21 lab=GNH}
N 1820 550 1820 525 {lab=GNH}
N 1820 525 1560 525 {lab=GNH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 580 0 0 {name=MSNH l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {signal sink 13 uA} 1570 625 0 0 0.15 0.15 {}
N 1520 580 1520 680 {lab=D2}
N 1560 580 1580 580 {lab=VNH}
N 1580 580 1580 610 {lab=VNH}
N 1580 610 1560 610 {lab=VNH}
N 1560 610 1560 740 {lab=VNH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 580 0 0 {name=MONH l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hold-off until DRV,
high nMOS off} 1830 625 0 0 0.15 0.15 {}
N 1780 580 1740 580 {lab=DRV_B}
C {devices/lab_pin.sym} 1740 580 0 0 {name=l22 lab=DRV_B}
N 1820 580 1840 580 {lab=VNH}
N 1840 580 1840 610 {lab=VNH}
N 1840 610 1820 610 {lab=VNH}
N 1820 610 1820 740 {lab=VNH}

C {sg13g2_pr/sg13_hv_pmos.sym} 2060 0 0 0 {name=MUNL l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {class-AB source 13 uA} 2090 45 0 0 0.15 0.15 {}
N 2040 0 2000 0 {lab=LA}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l23 lab=LA}
N 2080 -140 2080 -30 {lab=VPH}
N 2080 0 2100 0 {lab=VPH}
N 2100 0 2100 -30 {lab=VPH}
N 2100 -30 2080 -30 {lab=VPH}
N 2080 30 2080 190 {lab=SNL}
N 2080 110 2160 110 {lab=SNL}
C {devices/lab_pin.sym} 2160 110 0 1 {name=l24 lab=SNL}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 220 0 0 {name=MGXN l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {opens the low gate's
source path beyond VNL} 2090 265 0 0 0.15 0.15 {}
N 2040 220 2000 220 {lab=GAN}
C {devices/lab_pin.sym} 2000 220 0 0 {name=l25 lab=GAN}
N 2080 220 2160 220 {lab=VPH}
C {devices/lab_pin.sym} 2160 220 0 1 {name=l26 lab=VPH}
N 2080 250 2080 370 {lab=SNLC}
C {devices/lab_wire.sym} 2080 320 0 0 {name=l27 lab=SNLC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 400 0 0 {name=MCNL l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, cut off by
the handover current} 2090 445 0 0 0.15 0.15 {}
N 2040 400 2000 400 {lab=CP}
C {devices/lab_pin.sym} 2000 400 0 0 {name=l28 lab=CP}
N 2080 400 2160 400 {lab=VPH}
C {devices/lab_pin.sym} 2160 400 0 1 {name=l29 lab=VPH}
N 2080 430 2080 550 {lab=GNL}
N 2080 500 2160 500 {lab=GNL}
C {devices/lab_pin.sym} 2160 500 0 1 {name=l30 lab=GNL}
N 2340 550 2340 525 {lab=GNL}
N 2340 525 2080 525 {lab=GNL}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 580 0 0 {name=MSNL l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {signal sink 13 uA} 2090 625 0 0 0.15 0.15 {}
N 2040 580 2040 680 {lab=D2}
N 2080 580 2100 580 {lab=VNH}
N 2100 580 2100 610 {lab=VNH}
N 2100 610 2080 610 {lab=VNH}
N 2080 610 2080 740 {lab=VNH}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 580 0 0 {name=MGSN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {low nMOS off beyond VNL,
beats the 63 uA source} 2350 625 0 0 0.15 0.15 {}
N 2300 580 2260 580 {lab=GAN}
C {devices/lab_pin.sym} 2260 580 0 0 {name=l31 lab=GAN}
N 2340 580 2360 580 {lab=VNH}
N 2360 580 2360 610 {lab=VNH}
N 2360 610 2340 610 {lab=VNH}
N 2340 610 2340 740 {lab=VNH}

T {Bias} 0 880 0 0 0.3 0.3 {}
N -60 1000 3260 1000 {lab=VPH}
C {devices/lab_pin.sym} -60 1000 0 0 {name=l32 lab=VPH}
N -60 1940 2980 1940 {lab=VNH}
C {devices/lab_pin.sym} -60 1940 0 0 {name=l33 lab=VNH}

C {sg13g2_pr/sg13_hv_pmos.sym} 20 1140 0 1 {name=MB2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {5 uA into the
nMOS bias diode} 10 1185 0 0 0.15 0.15 {}
N 0 1000 0 1110 {lab=VPH}
N 0 1140 -20 1140 {lab=VPH}
N -20 1140 -20 1110 {lab=VPH}
N -20 1110 0 1110 {lab=VPH}
N 40 1140 220 1140 {lab=IB}
N 0 1170 0 1770 {lab=BN}
C {devices/lab_wire.sym} 0 1450 0 0 {name=l34 lab=BN}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 1800 0 0 {name=MB3 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nMOS bias diode} 10 1845 0 0 0.15 0.15 {}
N -40 1800 -40 1740 {lab=BN}
N -40 1740 0 1740 {lab=BN}
N 0 1800 20 1800 {lab=VNH}
N 20 1800 20 1830 {lab=VNH}
N 20 1830 0 1830 {lab=VNH}
N 0 1830 0 1940 {lab=VNH}

C {sg13g2_pr/sg13_hv_pmos.sym} 240 1140 0 0 {name=MB1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {5 uA reference diode} 270 1185 0 0 0.15 0.15 {}
N 260 1000 260 1110 {lab=VPH}
N 260 1140 280 1140 {lab=VPH}
N 280 1140 280 1110 {lab=VPH}
N 280 1110 260 1110 {lab=VPH}
N 220 1140 220 1240 {lab=IB}
N 260 1170 260 1240 {lab=IB}
N 220 1240 740 1240 {lab=IB}
C {devices/lab_wire.sym} 400 1240 0 0 {name=l35 lab=IB}

C {sg13g2_pr/sg13_hv_pmos.sym} 500 1140 0 0 {name=MEN l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down, shorts
the reference diode} 530 1185 0 0 0.15 0.15 {}
N 480 1140 440 1140 {lab=ENA}
C {devices/lab_pin.sym} 440 1140 0 0 {name=l36 lab=ENA}
N 520 1000 520 1110 {lab=VPH}
N 520 1140 540 1140 {lab=VPH}
N 540 1140 540 1110 {lab=VPH}
N 540 1110 520 1110 {lab=VPH}
N 520 1170 520 1240 {lab=IB}

C {sg13g2_pr/sg13_hv_pmos.sym} 760 1140 0 0 {name=MB4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1.25 uA into the
cascode diode} 790 1185 0 0 0.15 0.15 {}
N 780 1000 780 1110 {lab=VPH}
N 780 1140 800 1140 {lab=VPH}
N 800 1140 800 1110 {lab=VPH}
N 800 1110 780 1110 {lab=VPH}
N 740 1140 740 1240 {lab=IB}
N 780 1170 780 1770 {lab=CN}
C {devices/lab_wire.sym} 780 1450 0 0 {name=l37 lab=CN}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1800 0 0 {name=MB5 l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nMOS cascode bias
near VNH + 1.4 V} 790 1845 0 0 0.15 0.15 {}
N 740 1800 740 1740 {lab=CN}
N 740 1740 780 1740 {lab=CN}
N 780 1800 800 1800 {lab=VNH}
N 800 1800 800 1830 {lab=VNH}
N 800 1830 780 1830 {lab=VNH}
N 780 1830 780 1940 {lab=VNH}

C {sg13g2_pr/sg13_hv_pmos.sym} 1020 1140 0 0 {name=MB7 l=12u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pMOS cascode bias
near VPH - 1.6 V} 1050 1185 0 0 0.15 0.15 {}
N 1040 1000 1040 1110 {lab=VPH}
N 1040 1140 1060 1140 {lab=VPH}
N 1060 1140 1060 1110 {lab=VPH}
N 1060 1110 1040 1110 {lab=VPH}
N 1000 1140 1000 1260 {lab=CP}
N 1000 1260 1040 1260 {lab=CP}
N 1040 1170 1040 1770 {lab=CP}
C {devices/lab_wire.sym} 1040 1450 0 0 {name=l38 lab=CP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 1800 0 0 {name=MB6 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1.25 uA out of the
pMOS cascode diode} 1050 1845 0 0 0.15 0.15 {}
N 1000 1800 960 1800 {lab=BN}
C {devices/lab_pin.sym} 960 1800 0 0 {name=l39 lab=BN}
N 1040 1800 1060 1800 {lab=VNH}
N 1060 1800 1060 1830 {lab=VNH}
N 1060 1830 1040 1830 {lab=VNH}
N 1040 1830 1040 1940 {lab=VNH}

T {Output current sense} 1400 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 1800 0 1 {name=MIU1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pull-up sense input} 1410 1845 0 0 0.15 0.15 {}
N 1400 1400 1400 1770 {lab=ISU}
C {devices/lab_pin.sym} 1400 1400 0 1 {name=l40 lab=ISU}
N 1440 1800 1440 1740 {lab=ISU}
N 1440 1740 1400 1740 {lab=ISU}
N 1440 1800 1620 1800 {lab=ISU}
N 1400 1800 1380 1800 {lab=VNH}
N 1380 1800 1380 1830 {lab=VNH}
N 1380 1830 1400 1830 {lab=VNH}
N 1400 1830 1400 1940 {lab=VNH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 1800 0 0 {name=MIU2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pull-up sense copy} 1670 1845 0 0 0.15 0.15 {}
N 1660 1800 1680 1800 {lab=VNH}
N 1680 1800 1680 1830 {lab=VNH}
N 1680 1830 1660 1830 {lab=VNH}
N 1660 1830 1660 1940 {lab=VNH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 1140 0 0 {name=MDU l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up sense diode} 1670 1185 0 0 0.15 0.15 {}
N 1660 1000 1660 1110 {lab=VPH}
N 1660 1140 1680 1140 {lab=VPH}
N 1680 1140 1680 1110 {lab=VPH}
N 1680 1110 1660 1110 {lab=VPH}
N 1620 1140 1620 1240 {lab=VU}
N 1620 1240 1660 1240 {lab=VU}
N 1660 1170 1660 1770 {lab=VU}
C {devices/lab_wire.sym} 1660 1450 0 0 {name=l41 lab=VU}

C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1140 0 0 {name=MDD l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-down sense diode} 1930 1185 0 0 0.15 0.15 {}
N 1920 1000 1920 1110 {lab=VPH}
N 1920 1140 1940 1140 {lab=VPH}
N 1940 1140 1940 1110 {lab=VPH}
N 1940 1110 1920 1110 {lab=VPH}
N 1880 1140 1880 1240 {lab=ISD}
N 1880 1240 1920 1240 {lab=ISD}
N 1920 1170 1920 1400 {lab=ISD}
C {devices/lab_pin.sym} 1920 1400 0 1 {name=l42 lab=ISD}

C {sg13g2_pr/sg13_hv_pmos.sym} 2160 1140 0 0 {name=MDR l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {idle reference diode,
same as the sense diodes} 2190 1185 0 0 0.15 0.15 {}
N 2180 1000 2180 1110 {lab=VPH}
N 2180 1140 2200 1140 {lab=VPH}
N 2200 1140 2200 1110 {lab=VPH}
N 2200 1110 2180 1110 {lab=VPH}
N 2140 1140 2140 1240 {lab=VR}
N 2140 1240 2180 1240 {lab=VR}
N 2180 1170 2180 1770 {lab=VR}
C {devices/lab_wire.sym} 2180 1450 0 0 {name=l43 lab=VR}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 1800 0 0 {name=MIR l=8u w=2.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {idle reference 2.75 uA,
sets 0.4 mA} 2190 1845 0 0 0.15 0.15 {}
N 2140 1800 2100 1800 {lab=BN}
C {devices/lab_pin.sym} 2100 1800 0 0 {name=l44 lab=BN}
N 2180 1800 2200 1800 {lab=VNH}
N 2200 1800 2200 1830 {lab=VNH}
N 2200 1830 2180 1830 {lab=VNH}
N 2180 1830 2180 1940 {lab=VNH}

T {Minimum selector} 2560 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 1140 0 0 {name=MLA l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {selector load 1.25 uA,
small for a fast pole} 2710 1185 0 0 0.15 0.15 {}
N 2700 1000 2700 1110 {lab=VPH}
N 2700 1140 2720 1140 {lab=VPH}
N 2720 1140 2720 1110 {lab=VPH}
N 2720 1110 2700 1110 {lab=VPH}
N 2660 1140 2660 1230 {lab=LA}
N 2660 1230 2700 1230 {lab=LA}
N 2700 1170 2700 1440 {lab=LA}
C {devices/lab_wire.sym} 2700 1320 0 0 {name=l45 lab=LA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3240 1140 0 0 {name=MLB l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {selector load 1.25 uA,
small for a fast pole} 3270 1185 0 0 0.15 0.15 {}
N 3260 1000 3260 1110 {lab=VPH}
N 3260 1140 3280 1140 {lab=VPH}
N 3280 1140 3280 1110 {lab=VPH}
N 3280 1110 3260 1110 {lab=VPH}
N 3220 1140 3220 1230 {lab=LB}
N 3220 1230 3260 1230 {lab=LB}
N 3260 1170 3260 1440 {lab=LB}
C {devices/lab_wire.sym} 3260 1320 0 0 {name=l46 lab=LB}

C {sg13g2_pr/sg13_hv_pmos.sym} 2960 1320 0 0 {name=MPRE l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {class-AB preset, LA = LB
gives the idle sources} 2990 1365 0 0 0.15 0.15 {}
N 2940 1320 2900 1320 {lab=DRV}
C {devices/lab_pin.sym} 2900 1320 0 0 {name=l47 lab=DRV}
N 2980 1320 3060 1320 {lab=VPH}
C {devices/lab_pin.sym} 3060 1320 0 1 {name=l48 lab=VPH}
N 2980 1290 2980 1260 {lab=LB}
N 2980 1260 3260 1260 {lab=LB}
N 2980 1350 2980 1380 {lab=LA}
N 2980 1380 2700 1380 {lab=LA}

N 2570 1440 2830 1440 {lab=LA}
N 2570 1470 2570 1440 {lab=LA}
N 2830 1470 2830 1440 {lab=LA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2550 1500 0 0 {name=MSA1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum selector,
pull-up side} 2400 1545 0 0 0.15 0.15 {}
N 2530 1500 2490 1500 {lab=VU}
C {devices/lab_pin.sym} 2490 1500 0 0 {name=l49 lab=VU}
N 2570 1500 2650 1500 {lab=VNH}
C {devices/lab_pin.sym} 2650 1500 0 1 {name=l50 lab=VNH}
C {sg13g2_pr/sg13_hv_nmos.sym} 2850 1500 0 1 {name=MSA2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum selector,
pull-down side} 2850 1575 0 0 0.15 0.15 {}
N 2870 1500 2910 1500 {lab=ISD}
C {devices/lab_pin.sym} 2910 1500 0 1 {name=l51 lab=ISD}
N 2830 1500 2750 1500 {lab=VNH}
C {devices/lab_pin.sym} 2750 1500 0 0 {name=l52 lab=VNH}
N 2570 1530 2570 1560 {lab=SA}
N 2830 1530 2830 1560 {lab=SA}
N 2570 1560 2830 1560 {lab=SA}
N 2700 1560 2700 1620 {lab=SA}
C {devices/lab_wire.sym} 2640 1560 0 0 {name=l53 lab=SA}
C {sg13g2_pr/rppd.sym} 2700 1650 0 0 {name=RSA w=0.5u l=385u model=rppd body=VNH spiceprefix=X b=0 m=1}
T {200 kohm degeneration sets
the class-AB loop bandwidth} 2480 1630 0 0 0.15 0.15 {}
N 2700 1680 2700 1720 {lab=TS}

N 3130 1440 3390 1440 {lab=LB}
N 3130 1470 3130 1440 {lab=LB}
N 3390 1470 3390 1440 {lab=LB}
C {sg13g2_pr/sg13_hv_nmos.sym} 3110 1500 0 0 {name=MSB1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3090 1500 3050 1500 {lab=VR}
C {devices/lab_pin.sym} 3050 1500 0 0 {name=l54 lab=VR}
N 3130 1500 3210 1500 {lab=VNH}
C {devices/lab_pin.sym} 3210 1500 0 1 {name=l55 lab=VNH}
C {sg13g2_pr/sg13_hv_nmos.sym} 3410 1500 0 1 {name=MSB2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {selector reference,
two devices against two} 3410 1545 0 0 0.15 0.15 {}
N 3430 1500 3470 1500 {lab=VR}
C {devices/lab_pin.sym} 3470 1500 0 1 {name=l56 lab=VR}
N 3390 1500 3310 1500 {lab=VNH}
C {devices/lab_pin.sym} 3310 1500 0 0 {name=l57 lab=VNH}
N 3130 1530 3130 1560 {lab=SB}
N 3390 1530 3390 1560 {lab=SB}
N 3130 1560 3390 1560 {lab=SB}
N 3260 1560 3260 1620 {lab=SB}
C {devices/lab_wire.sym} 3200 1560 0 0 {name=l58 lab=SB}
C {sg13g2_pr/rppd.sym} 3260 1650 0 0 {name=RSB w=0.5u l=385u model=rppd body=VNH spiceprefix=X b=0 m=1}
T {200 kohm degeneration sets
the class-AB loop bandwidth} 3440 1630 0 0 0.15 0.15 {}
N 3260 1680 3260 1720 {lab=TS}

N 2700 1720 3260 1720 {lab=TS}
C {devices/lab_wire.sym} 2900 1720 0 0 {name=l59 lab=TS}
N 2980 1720 2980 1770 {lab=TS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 1800 0 0 {name=MST l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {selector tail 2.5 uA} 2990 1845 0 0 0.15 0.15 {}
N 2940 1800 2900 1800 {lab=BN}
C {devices/lab_pin.sym} 2900 1800 0 0 {name=l60 lab=BN}
N 2980 1800 3000 1800 {lab=VNH}
N 3000 1800 3000 1830 {lab=VNH}
N 3000 1830 2980 1830 {lab=VNH}
N 2980 1830 2980 1940 {lab=VNH}

T {V1 hold until DRV} 0 2080 0 0 0.3 0.3 {}
N -60 2200 2620 2200 {lab=VPH}
C {devices/lab_pin.sym} -60 2200 0 0 {name=l61 lab=VPH}
N 3440 2200 3600 2200 {lab=VPH}
C {devices/lab_pin.sym} 3440 2200 0 0 {name=l110 lab=VPH}
N -60 3140 3000 3140 {lab=VNH}
C {devices/lab_pin.sym} -60 3140 0 0 {name=l62 lab=VNH}

C {sg13g2_pr/sg13_hv_pmos.sym} -20 2340 0 0 {name=M2R l=1u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {replica of M2 on V1,
2 of its 10 fingers} 10 2385 0 0 0.15 0.15 {}
N -40 2340 -80 2340 {lab=V1}
C {devices/lab_pin.sym} -80 2340 0 0 {name=l63 lab=V1}
N 0 2200 0 2310 {lab=VPH}
N 0 2340 20 2340 {lab=VPH}
N 20 2340 20 2310 {lab=VPH}
N 20 2310 0 2310 {lab=VPH}
N 0 2370 0 2970 {lab=D2R}
C {devices/lab_wire.sym} 0 2650 0 0 {name=l64 lab=D2R}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 3000 0 1 {name=MD2R l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as MD2, keeps the
replica drain near D2} 10 3045 0 0 0.15 0.15 {}
N 40 3000 40 2940 {lab=D2R}
N 40 2940 0 2940 {lab=D2R}
N 40 3000 220 3000 {lab=D2R}
N 0 3000 -20 3000 {lab=VNH}
N -20 3000 -20 3030 {lab=VNH}
N -20 3030 0 3030 {lab=VNH}
N 0 3030 0 3140 {lab=VNH}

C {sg13g2_pr/sg13_hv_pmos.sym} 240 2340 0 0 {name=MUR l=2u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {class-AB source at 1/5,
the gate node's balance} 270 2385 0 0 0.15 0.15 {}
N 220 2340 180 2340 {lab=LB}
C {devices/lab_pin.sym} 180 2340 0 0 {name=l65 lab=LB}
N 260 2200 260 2310 {lab=VPH}
N 260 2340 280 2340 {lab=VPH}
N 280 2340 280 2310 {lab=VPH}
N 280 2310 260 2310 {lab=VPH}
N 260 2370 260 2970 {lab=YR}
C {devices/lab_wire.sym} 260 2650 0 0 {name=l66 lab=YR}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 3000 0 0 {name=MSR l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as a signal sink,
2/5 of its current} 270 3045 0 0 0.15 0.15 {}
N 260 3000 280 3000 {lab=VNH}
N 280 3000 280 3030 {lab=VNH}
N 280 3030 260 3030 {lab=VNH}
N 260 3030 260 3140 {lab=VNH}

C {sg13g2_pr/sg13_hv_pmos.sym} 500 2340 0 0 {name=MIR2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {raises V1 while the
replica sinks too much,
until DRV} 530 2385 0 0 0.15 0.15 {}
N 260 2500 480 2500 {lab=YR}
N 480 2500 480 2340 {lab=YR}
N 520 2200 520 2310 {lab=VPH}
N 520 2340 540 2340 {lab=VPH}
N 540 2340 540 2310 {lab=VPH}
N 540 2310 520 2310 {lab=VPH}
N 520 2370 520 2970 {lab=V1R}
C {devices/lab_wire.sym} 520 2800 0 0 {name=l67 lab=V1R}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3000 0 0 {name=MIRS l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1.25 uA pull-down of V1R} 530 3045 0 0 0.15 0.15 {}
N 480 3000 440 3000 {lab=BN}
C {devices/lab_pin.sym} 440 3000 0 0 {name=l68 lab=BN}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 2640 0 0 {name=MPARK l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {parks YR after DRV,
when V1R drives nothing
and YR would drift} 430 2690 0 0 0.15 0.15 {}
N 380 2640 340 2640 {lab=DRV_B}
C {devices/lab_pin.sym} 340 2640 0 0 {name=l226 lab=DRV_B}
N 420 2610 420 2580 {lab=VPH}
N 420 2580 460 2580 {lab=VPH}
C {devices/lab_pin.sym} 460 2580 0 1 {name=l227 lab=VPH}
N 420 2640 440 2640 {lab=VPH}
N 440 2640 440 2610 {lab=VPH}
N 440 2610 420 2610 {lab=VPH}
N 420 2670 420 2760 {lab=YR}
C {devices/lab_pin.sym} 420 2760 0 1 {name=l228 lab=YR}
N 520 3000 540 3000 {lab=VNH}
N 540 3000 540 3030 {lab=VNH}
N 540 3030 520 3030 {lab=VNH}
N 520 3030 520 3140 {lab=VNH}

C {sg13g2_pr/sg13_hv_pmos.sym} 760 2700 0 0 {name=MHV1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds V1 at the replica
until DRV, no wind-up
on CM1} 790 2745 0 0 0.15 0.15 {}
N 520 2620 780 2620 {lab=V1R}
N 780 2620 780 2670 {lab=V1R}
N 740 2700 700 2700 {lab=DRV}
C {devices/lab_pin.sym} 700 2700 0 0 {name=l69 lab=DRV}
N 780 2700 860 2700 {lab=VPH}
C {devices/lab_pin.sym} 860 2700 0 1 {name=l70 lab=VPH}
N 780 2730 780 2780 {lab=V1}
C {devices/lab_pin.sym} 780 2780 0 1 {name=l71 lab=V1}

T {Guard, OUT beyond VPL} 1100 2080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 2700 0 0 {name=MG1P l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {guard pair,
OUT against VPL} 1000 2740 0 0 0.15 0.15 {}
N 1160 2700 1120 2700 {lab=OUT}
C {devices/lab_pin.sym} 1120 2700 0 0 {name=l72 lab=OUT}
N 1200 2200 1200 2670 {lab=VPH}
N 1200 2700 1280 2700 {lab=VNH}
C {devices/lab_pin.sym} 1280 2700 0 1 {name=l73 lab=VNH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 2700 0 1 {name=MG2P l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nMOS pair, VPH - VPL
is 0.81 V at ss_cold} 1475 2745 0 0 0.15 0.15 {}
N 1500 2700 1540 2700 {lab=VPL}
C {devices/lab_pin.sym} 1540 2700 0 1 {name=l74 lab=VPL}
N 1460 2700 1380 2700 {lab=VNH}
C {devices/lab_pin.sym} 1380 2700 0 0 {name=l75 lab=VNH}
N 1200 2730 1200 2760 {lab=GTP}
N 1460 2730 1460 2760 {lab=GTP}
N 1200 2760 1460 2760 {lab=GTP}
N 1330 2760 1330 2970 {lab=GTP}
C {devices/lab_wire.sym} 1330 2860 0 0 {name=l76 lab=GTP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1310 3000 0 0 {name=MGTP l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {guard tail 2.5 uA} 1340 3045 0 0 0.15 0.15 {}
N 1290 3000 1250 3000 {lab=BN}
C {devices/lab_pin.sym} 1250 3000 0 0 {name=l77 lab=BN}
N 1330 3000 1350 3000 {lab=VNH}
N 1350 3000 1350 3030 {lab=VNH}
N 1350 3030 1330 3030 {lab=VNH}
N 1330 3030 1330 3140 {lab=VNH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 2340 0 1 {name=MGDP l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {guard mirror input} 1510 2385 0 0 0.15 0.15 {}
N 1460 2200 1460 2310 {lab=VPH}
N 1460 2340 1440 2340 {lab=VPH}
N 1440 2340 1440 2310 {lab=VPH}
N 1440 2310 1460 2310 {lab=VPH}
N 1500 2340 1500 2400 {lab=GDP}
N 1500 2400 1460 2400 {lab=GDP}
N 1500 2340 1680 2340 {lab=GDP}
N 1460 2370 1460 2670 {lab=GDP}
C {devices/lab_wire.sym} 1460 2550 0 0 {name=l78 lab=GDP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 2340 0 0 {name=MGMP l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {guard mirror output} 1730 2385 0 0 0.15 0.15 {}
N 1720 2200 1720 2310 {lab=VPH}
N 1720 2340 1740 2340 {lab=VPH}
N 1740 2340 1740 2310 {lab=VPH}
N 1740 2310 1720 2310 {lab=VPH}
N 1720 2370 1720 2970 {lab=GAP}
N 1720 2550 1800 2550 {lab=GAP}
C {devices/lab_pin.sym} 1800 2550 0 1 {name=l79 lab=GAP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 2280 0 0 {name=MGHE l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1820 2280 1780 2280 {lab=ENA_B}
C {devices/lab_pin.sym} 1780 2280 0 0 {name=l222 lab=ENA_B}
N 1860 2200 1860 2250 {lab=VPH}
N 1860 2280 1880 2280 {lab=VPH}
N 1880 2280 1880 2250 {lab=VPH}
N 1880 2250 1860 2250 {lab=VPH}
N 1860 2310 1860 2410 {lab=GHE}
C {devices/lab_wire.sym} 1860 2360 0 0 {name=l225 lab=GHE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 2440 0 0 {name=MGHD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {guard held off from
ENA to DRV, its load
starts before its
mirror} 1870 2490 0 0 0.15 0.15 {}
N 1820 2440 1780 2440 {lab=DRV}
C {devices/lab_pin.sym} 1780 2440 0 0 {name=l223 lab=DRV}
N 1860 2440 1980 2440 {lab=VPH}
C {devices/lab_pin.sym} 1980 2440 0 1 {name=l224 lab=VPH}
N 1860 2470 1860 2550 {lab=GAP}
N 1800 2550 1860 2550 {lab=GAP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 3000 0 0 {name=MGLP l=8u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1.9 uA load, trips
40 mV below VPL} 1730 3045 0 0 0.15 0.15 {}
N 1680 3000 1640 3000 {lab=BN}
C {devices/lab_pin.sym} 1640 3000 0 0 {name=l80 lab=BN}
N 1720 3000 1740 3000 {lab=VNH}
N 1740 3000 1740 3030 {lab=VNH}
N 1740 3030 1720 3030 {lab=VNH}
N 1720 3030 1720 3140 {lab=VNH}

T {Guard, OUT beyond VNL} 1900 2080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2210 2340 0 0 {name=MGTN l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {guard tail 2.5 uA} 2240 2385 0 0 0.15 0.15 {}
N 2190 2340 2150 2340 {lab=IB}
C {devices/lab_pin.sym} 2150 2340 0 0 {name=l81 lab=IB}
N 2230 2200 2230 2310 {lab=VPH}
N 2230 2340 2250 2340 {lab=VPH}
N 2250 2340 2250 2310 {lab=VPH}
N 2250 2310 2230 2310 {lab=VPH}
N 2230 2370 2230 2640 {lab=GTN}
C {devices/lab_wire.sym} 2230 2550 0 0 {name=l82 lab=GTN}
N 2100 2640 2360 2640 {lab=GTN}
N 2100 2640 2100 2670 {lab=GTN}
N 2360 2640 2360 2670 {lab=GTN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 2700 0 0 {name=MG1N l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {guard pair,
OUT against VNL} 1900 2740 0 0 0.15 0.15 {}
N 2060 2700 2020 2700 {lab=OUT}
C {devices/lab_pin.sym} 2020 2700 0 0 {name=l83 lab=OUT}
N 2100 2700 2180 2700 {lab=VPH}
C {devices/lab_pin.sym} 2180 2700 0 1 {name=l84 lab=VPH}
N 2100 2730 2100 3140 {lab=VNH}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 2700 0 1 {name=MG2N l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pMOS pair, VNL - VNH
is 0.81 V at ss_cold} 2375 2745 0 0 0.15 0.15 {}
N 2400 2700 2440 2700 {lab=VNL}
C {devices/lab_pin.sym} 2440 2700 0 1 {name=l85 lab=VNL}
N 2360 2700 2280 2700 {lab=VPH}
C {devices/lab_pin.sym} 2280 2700 0 0 {name=l86 lab=VPH}
N 2360 2730 2360 2970 {lab=GDN}
C {devices/lab_wire.sym} 2360 2860 0 0 {name=l87 lab=GDN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 3000 0 1 {name=MGDN l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {guard mirror input} 2370 3045 0 0 0.15 0.15 {}
N 2400 3000 2400 2940 {lab=GDN}
N 2400 2940 2360 2940 {lab=GDN}
N 2400 3000 2580 3000 {lab=GDN}
N 2360 3000 2340 3000 {lab=VNH}
N 2340 3000 2340 3030 {lab=VNH}
N 2340 3030 2360 3030 {lab=VNH}
N 2360 3030 2360 3140 {lab=VNH}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 3000 0 0 {name=MGMN l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {guard mirror output} 2630 3045 0 0 0.15 0.15 {}
N 2620 3000 2640 3000 {lab=VNH}
N 2640 3000 2640 3030 {lab=VNH}
N 2640 3030 2620 3030 {lab=VNH}
N 2620 3030 2620 3140 {lab=VNH}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 2340 0 0 {name=MGLN l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1.9 uA load, trips
40 mV above VNL} 2630 2385 0 0 0.15 0.15 {}
N 2580 2340 2540 2340 {lab=IB}
C {devices/lab_pin.sym} 2540 2340 0 0 {name=l88 lab=IB}
N 2620 2200 2620 2310 {lab=VPH}
N 2620 2340 2640 2340 {lab=VPH}
N 2640 2340 2640 2310 {lab=VPH}
N 2640 2310 2620 2310 {lab=VPH}
N 2620 2370 2620 2970 {lab=GAN}
N 2620 2550 2700 2550 {lab=GAN}
C {devices/lab_pin.sym} 2700 2550 0 1 {name=l89 lab=GAN}

T {Low gates at idle until DRV} 2900 2080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2980 2340 0 0 {name=MRHP l=0.45u w=240u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
T {low pMOS at idle until DRV,
1/5 of MPL at 80 uA} 3010 2385 0 0 0.15 0.15 {}
N 3000 2310 3000 2260 {lab=VPL}
C {devices/lab_pin.sym} 3000 2260 0 1 {name=l90 lab=VPL}
N 3000 2340 3080 2340 {lab=VPH}
C {devices/lab_pin.sym} 3080 2340 0 1 {name=l91 lab=VPH}
N 2960 2340 2960 2400 {lab=GPLR}
N 2960 2400 3000 2400 {lab=GPLR}
N 3000 2370 3000 2670 {lab=GPLR}
C {devices/lab_wire.sym} 3000 2480 0 0 {name=l92 lab=GPLR}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 2520 0 0 {name=MHSP l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {GPL on its replica,
44 uA drops 12 mV} 3270 2565 0 0 0.15 0.15 {}
N 3260 2490 3260 2450 {lab=GPL}
C {devices/lab_pin.sym} 3260 2450 0 1 {name=l93 lab=GPL}
N 3220 2520 3180 2520 {lab=DRV_B}
C {devices/lab_pin.sym} 3180 2520 0 0 {name=l94 lab=DRV_B}
N 3260 2520 3340 2520 {lab=VNH}
C {devices/lab_pin.sym} 3340 2520 0 1 {name=l95 lab=VNH}
N 3260 2550 3260 2580 {lab=GPLR}
N 3260 2580 3000 2580 {lab=GPLR}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 2700 0 0 {name=MHXP l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {replica current off
after DRV} 3010 2745 0 0 0.15 0.15 {}
N 2960 2700 2920 2700 {lab=DRV_B}
C {devices/lab_pin.sym} 2920 2700 0 0 {name=l96 lab=DRV_B}
N 3000 2700 3080 2700 {lab=VNH}
C {devices/lab_pin.sym} 3080 2700 0 1 {name=l97 lab=VNH}
N 3000 2730 3000 2970 {lab=HKP}
C {devices/lab_wire.sym} 3000 2860 0 0 {name=l98 lab=HKP}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 3000 0 0 {name=MHKP l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {80 uA, 16 times MB3} 3010 3045 0 0 0.15 0.15 {}
N 2960 3000 2920 3000 {lab=BN}
C {devices/lab_pin.sym} 2920 3000 0 0 {name=l99 lab=BN}
N 3000 3000 3020 3000 {lab=VNH}
N 3020 3000 3020 3030 {lab=VNH}
N 3020 3030 3000 3030 {lab=VNH}
N 3000 3030 3000 3140 {lab=VNH}

C {sg13g2_pr/sg13_hv_pmos.sym} 3580 2340 0 0 {name=MHKN l=2u w=64u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {80 uA, 16 times MB1} 3610 2385 0 0 0.15 0.15 {}
N 3560 2340 3520 2340 {lab=IB}
C {devices/lab_pin.sym} 3520 2340 0 0 {name=l100 lab=IB}
N 3600 2200 3600 2310 {lab=VPH}
N 3600 2340 3620 2340 {lab=VPH}
N 3620 2340 3620 2310 {lab=VPH}
N 3620 2310 3600 2310 {lab=VPH}
N 3600 2370 3600 2490 {lab=HKN}
C {devices/lab_wire.sym} 3600 2440 0 0 {name=l101 lab=HKN}
C {sg13g2_pr/sg13_hv_pmos.sym} 3580 2520 0 0 {name=MHXN l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {replica current off
after DRV} 3610 2565 0 0 0.15 0.15 {}
N 3560 2520 3520 2520 {lab=DRV}
C {devices/lab_pin.sym} 3520 2520 0 0 {name=l102 lab=DRV}
N 3600 2520 3680 2520 {lab=VPH}
C {devices/lab_pin.sym} 3680 2520 0 1 {name=l103 lab=VPH}
N 3600 2550 3600 2970 {lab=GNLR}
C {devices/lab_wire.sym} 3600 2860 0 0 {name=l104 lab=GNLR}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 2760 0 0 {name=MHSN l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {GNL on its replica,
44 uA drops 15 mV} 3870 2805 0 0 0.15 0.15 {}
N 3860 2730 3860 2700 {lab=GNLR}
N 3860 2700 3600 2700 {lab=GNLR}
N 3820 2760 3780 2760 {lab=DRV}
C {devices/lab_pin.sym} 3780 2760 0 0 {name=l105 lab=DRV}
N 3860 2760 3940 2760 {lab=VPH}
C {devices/lab_pin.sym} 3940 2760 0 1 {name=l106 lab=VPH}
N 3860 2790 3860 2830 {lab=GNL}
C {devices/lab_pin.sym} 3860 2830 0 1 {name=l107 lab=GNL}
C {sg13g2_pr/sg13_hv_nmos.sym} 3580 3000 0 0 {name=MRHN l=0.45u w=54u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {low nMOS at idle until DRV,
1/5 of MNL at 80 uA} 3610 3045 0 0 0.15 0.15 {}
N 3560 3000 3560 2940 {lab=GNLR}
N 3560 2940 3600 2940 {lab=GNLR}
N 3600 3000 3680 3000 {lab=VNH}
C {devices/lab_pin.sym} 3680 3000 0 1 {name=l108 lab=VNH}
N 3600 3030 3600 3080 {lab=VNL}
C {devices/lab_pin.sym} 3600 3080 0 1 {name=l109 lab=VNL}

T {Fixed gate-node currents} 2960 -260 0 0 0.3 0.3 {}
N 2900 -140 4300 -140 {lab=VPH}
C {devices/lab_pin.sym} 2900 -140 0 0 {name=l200 lab=VPH}
N 2900 740 4300 740 {lab=VNH}
C {devices/lab_pin.sym} 2900 740 0 0 {name=l201 lab=VNH}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 0 0 0 {name=MFUPL l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fixed source 5 uA} 3070 45 0 0 0.15 0.15 {}
N 3020 0 2980 0 {lab=IB}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l202 lab=IB}
N 3060 -140 3060 -30 {lab=VPH}
N 3060 0 3080 0 {lab=VPH}
N 3080 0 3080 -30 {lab=VPH}
N 3080 -30 3060 -30 {lab=VPH}
N 3060 30 3060 110 {lab=GPL}
N 3060 110 3140 110 {lab=GPL}
C {devices/lab_pin.sym} 3140 110 0 1 {name=l203 lab=GPL}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 580 0 0 {name=MFSPL l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fixed sink 5 uA, above
the 1 uA IHO injects} 3070 625 0 0 0.15 0.15 {}
N 3020 580 2980 580 {lab=BN}
C {devices/lab_pin.sym} 2980 580 0 0 {name=l204 lab=BN}
N 3060 580 3080 580 {lab=VNH}
N 3080 580 3080 610 {lab=VNH}
N 3080 610 3060 610 {lab=VNH}
N 3060 610 3060 740 {lab=VNH}
N 3060 550 3060 500 {lab=SPL}
N 3060 500 3140 500 {lab=SPL}
C {devices/lab_pin.sym} 3140 500 0 1 {name=l205 lab=SPL}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 0 0 0 {name=MFUPH l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fixed source 5 uA} 3330 45 0 0 0.15 0.15 {}
N 3280 0 3240 0 {lab=IB}
C {devices/lab_pin.sym} 3240 0 0 0 {name=l206 lab=IB}
N 3320 -140 3320 -30 {lab=VPH}
N 3320 0 3340 0 {lab=VPH}
N 3340 0 3340 -30 {lab=VPH}
N 3340 -30 3320 -30 {lab=VPH}
N 3320 30 3320 110 {lab=GPH}
N 3320 110 3400 110 {lab=GPH}
C {devices/lab_pin.sym} 3400 110 0 1 {name=l207 lab=GPH}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 580 0 0 {name=MFSPH l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fixed sink 5 uA, above
the 1 uA IHO injects} 3330 625 0 0 0.15 0.15 {}
N 3280 580 3240 580 {lab=BN}
C {devices/lab_pin.sym} 3240 580 0 0 {name=l208 lab=BN}
N 3320 580 3340 580 {lab=VNH}
N 3340 580 3340 610 {lab=VNH}
N 3340 610 3320 610 {lab=VNH}
N 3320 610 3320 740 {lab=VNH}
N 3320 550 3320 500 {lab=SPH}
N 3320 500 3400 500 {lab=SPH}
C {devices/lab_pin.sym} 3400 500 0 1 {name=l209 lab=SPH}
C {sg13g2_pr/sg13_hv_pmos.sym} 3560 0 0 0 {name=MFUNH l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fixed source 5 uA} 3590 45 0 0 0.15 0.15 {}
N 3540 0 3500 0 {lab=IB}
C {devices/lab_pin.sym} 3500 0 0 0 {name=l210 lab=IB}
N 3580 -140 3580 -30 {lab=VPH}
N 3580 0 3600 0 {lab=VPH}
N 3600 0 3600 -30 {lab=VPH}
N 3600 -30 3580 -30 {lab=VPH}
N 3580 30 3580 110 {lab=SNH}
N 3580 110 3660 110 {lab=SNH}
C {devices/lab_pin.sym} 3660 110 0 1 {name=l211 lab=SNH}
C {sg13g2_pr/sg13_hv_nmos.sym} 3560 580 0 0 {name=MFSNH l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fixed sink 5 uA, above
the 1 uA IHO injects} 3590 625 0 0 0.15 0.15 {}
N 3540 580 3500 580 {lab=BN}
C {devices/lab_pin.sym} 3500 580 0 0 {name=l212 lab=BN}
N 3580 580 3600 580 {lab=VNH}
N 3600 580 3600 610 {lab=VNH}
N 3600 610 3580 610 {lab=VNH}
N 3580 610 3580 740 {lab=VNH}
N 3580 550 3580 500 {lab=GNH}
N 3580 500 3660 500 {lab=GNH}
C {devices/lab_pin.sym} 3660 500 0 1 {name=l213 lab=GNH}
C {sg13g2_pr/sg13_hv_pmos.sym} 3820 0 0 0 {name=MFUNL l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fixed source 5 uA} 3850 45 0 0 0.15 0.15 {}
N 3800 0 3760 0 {lab=IB}
C {devices/lab_pin.sym} 3760 0 0 0 {name=l214 lab=IB}
N 3840 -140 3840 -30 {lab=VPH}
N 3840 0 3860 0 {lab=VPH}
N 3860 0 3860 -30 {lab=VPH}
N 3860 -30 3840 -30 {lab=VPH}
N 3840 30 3840 110 {lab=SNL}
N 3840 110 3920 110 {lab=SNL}
C {devices/lab_pin.sym} 3920 110 0 1 {name=l215 lab=SNL}
C {sg13g2_pr/sg13_hv_nmos.sym} 3820 580 0 0 {name=MFSNL l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fixed sink 5 uA, above
the 1 uA IHO injects} 3850 625 0 0 0.15 0.15 {}
N 3800 580 3760 580 {lab=BN}
C {devices/lab_pin.sym} 3760 580 0 0 {name=l216 lab=BN}
N 3840 580 3860 580 {lab=VNH}
N 3860 580 3860 610 {lab=VNH}
N 3860 610 3840 610 {lab=VNH}
N 3840 610 3840 740 {lab=VNH}
N 3840 550 3840 500 {lab=GNL}
N 3840 500 3920 500 {lab=GNL}
C {devices/lab_pin.sym} 3920 500 0 1 {name=l217 lab=GNL}
C {sg13g2_pr/sg13_hv_pmos.sym} 4080 0 0 0 {name=MFUR l=4u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {replica at 1/5} 4110 45 0 0 0.15 0.15 {}
N 4060 0 4020 0 {lab=IB}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l218 lab=IB}
N 4100 -140 4100 -30 {lab=VPH}
N 4100 0 4120 0 {lab=VPH}
N 4120 0 4120 -30 {lab=VPH}
N 4120 -30 4100 -30 {lab=VPH}
N 4100 30 4100 110 {lab=YR}
N 4100 110 4180 110 {lab=YR}
C {devices/lab_pin.sym} 4180 110 0 1 {name=l219 lab=YR}
C {sg13g2_pr/sg13_hv_nmos.sym} 4080 580 0 0 {name=MFSR l=8u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {replica at 1/5} 4110 625 0 0 0.15 0.15 {}
N 4060 580 4020 580 {lab=BN}
C {devices/lab_pin.sym} 4020 580 0 0 {name=l220 lab=BN}
N 4100 580 4120 580 {lab=VNH}
N 4120 580 4120 610 {lab=VNH}
N 4120 610 4100 610 {lab=VNH}
N 4100 610 4100 740 {lab=VNH}
N 4100 550 4100 500 {lab=YR}
N 4100 500 4180 500 {lab=YR}
C {devices/lab_pin.sym} 4180 500 0 1 {name=l221 lab=YR}

T {V1 catch} 4560 -260 0 0 0.3 0.3 {}
N 4500 -140 4900 -140 {lab=VPH}
C {devices/lab_pin.sym} 4500 -140 0 0 {name=l212 lab=VPH}
N 4500 740 4900 740 {lab=VNH}
C {devices/lab_pin.sym} 4500 740 0 0 {name=l213 lab=VNH}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 0 0 0 {name=MKD l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {catch level, two
VSG below VPH} 4650 45 0 0 0.15 0.15 {}
N 4640 -140 4640 -30 {lab=VPH}
N 4640 0 4660 0 {lab=VPH}
N 4660 0 4660 -30 {lab=VPH}
N 4660 -30 4640 -30 {lab=VPH}
N 4600 0 4560 0 {lab=VKL}
N 4560 0 4560 60 {lab=VKL}
N 4560 60 4640 60 {lab=VKL}
N 4640 30 4640 250 {lab=VKL}
C {devices/lab_wire.sym} 4640 150 0 0 {name=l214 lab=VKL}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 280 0 0 {name=MKC l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {catches V1 two VSG below
VPH after a clip, so V1
need not slew back from VNH} 4650 325 0 0 0.15 0.15 {}
N 4640 280 4700 280 {lab=VPH}
C {devices/lab_pin.sym} 4700 280 0 1 {name=l215 lab=VPH}
N 4600 280 4560 280 {lab=V1}
N 4560 280 4560 340 {lab=V1}
N 4560 340 4640 340 {lab=V1}
N 4640 310 4640 400 {lab=V1}
C {devices/lab_pin.sym} 4640 400 0 1 {name=l216 lab=V1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4620 580 0 0 {name=MKB l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1.25 uA holds the level} 4650 625 0 0 0.15 0.15 {}
N 4600 580 4560 580 {lab=BN}
C {devices/lab_pin.sym} 4560 580 0 0 {name=l217 lab=BN}
N 4640 580 4660 580 {lab=VNH}
N 4660 580 4660 610 {lab=VNH}
N 4660 610 4640 610 {lab=VNH}
N 4640 610 4640 740 {lab=VNH}
N 4640 550 4640 480 {lab=VKL}
C {devices/lab_pin.sym} 4640 480 0 1 {name=l218 lab=VKL}
