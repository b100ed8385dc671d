v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
stage1.sch : folded-cascode input stage
============================================================} -200 -780 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -160 0 0 {name=p1 lab=INN}
C {devices/ipin.sym} -200 -270 0 0 {name=p2 lab=INP}
C {devices/opin.sym} 2100 -250 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -200 -320 0 1 {name=p4 lab=IB}
C {devices/ipin.sym} -200 -400 0 0 {name=p5 lab=ENA}
C {devices/iopin.sym} -200 -560 0 1 {name=p6 lab=VPH}
C {devices/iopin.sym} -200 400 0 1 {name=p7 lab=VNH}

N -200 -560 1800 -560 {lab=VPH}
N -200 400 1800 400 {lab=VNH}

T {Bias} 0 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MEN l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down, shorts
the reference diode} 45 -540 0 0 0.2 0.2 {}
N 20 -560 20 -430 {lab=VPH}
N 20 -400 40 -400 {lab=VPH}
N 40 -400 40 -430 {lab=VPH}
N 40 -430 20 -430 {lab=VPH}
N -200 -400 -20 -400 {lab=ENA}
N 20 -370 20 -320 {lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=MB1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {5 uA reference diode,
L = 4 um for matching} 245 -540 0 0 0.2 0.2 {}
N 220 -560 220 -430 {lab=VPH}
N 220 -400 240 -400 {lab=VPH}
N 240 -400 240 -430 {lab=VPH}
N 240 -430 220 -430 {lab=VPH}
N 180 -400 180 -320 {lab=IB}
N 220 -370 220 -320 {lab=IB}
N -200 -320 960 -320 {lab=IB}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MB2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2.5 uA into
the sink diode} 445 -540 0 0 0.2 0.2 {}
N 420 -560 420 -430 {lab=VPH}
N 420 -400 440 -400 {lab=VPH}
N 440 -400 440 -430 {lab=VPH}
N 440 -430 420 -430 {lab=VPH}
N 380 -400 380 -320 {lab=IB}
N 420 -370 420 -340 {lab=BN}
C {devices/lab_pin.sym} 420 -340 0 1 {name=l1 lab=BN}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MB4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2.5 uA into
the cascode diode} 645 -540 0 0 0.2 0.2 {}
N 620 -560 620 -430 {lab=VPH}
N 620 -400 640 -400 {lab=VPH}
N 640 -400 640 -430 {lab=VPH}
N 640 -430 620 -430 {lab=VPH}
N 580 -400 580 -320 {lab=IB}
N 620 -370 620 -340 {lab=CN}
C {devices/lab_pin.sym} 620 -340 0 1 {name=l2 lab=CN}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 240 0 0 {name=MB3 l=30u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink diode,
1/6 of a sink} 460 290 0 0 0.2 0.2 {}
N 420 150 420 210 {lab=BN}
C {devices/lab_pin.sym} 420 150 0 1 {name=l3 lab=BN}
N 380 240 380 180 {lab=BN}
N 380 180 420 180 {lab=BN}
N 420 240 440 240 {lab=VNH}
N 440 240 440 270 {lab=VNH}
N 440 270 420 270 {lab=VNH}
N 420 270 420 400 {lab=VNH}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 240 0 0 {name=MB5 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode bias, VGS sets
sink VDS near 0.8 V} 760 290 0 0 0.2 0.2 {}
N 720 150 720 210 {lab=CN}
C {devices/lab_pin.sym} 720 150 0 1 {name=l4 lab=CN}
N 680 240 680 180 {lab=CN}
N 680 180 720 180 {lab=CN}
N 720 240 740 240 {lab=VNH}
N 740 240 740 270 {lab=VNH}
N 740 270 720 270 {lab=VNH}
N 720 270 720 400 {lab=VNH}

T {Input pair} 840 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -400 0 0 {name=MT l=4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail 20 uA,
4 x reference} 1045 -540 0 0 0.2 0.2 {}
N 1000 -560 1000 -430 {lab=VPH}
N 1000 -400 1020 -400 {lab=VPH}
N 1020 -400 1020 -430 {lab=VPH}
N 1020 -430 1000 -430 {lab=VPH}
N 960 -400 960 -320 {lab=IB}
N 1000 -370 1000 -220 {lab=TAIL}
N 860 -220 1140 -220 {lab=TAIL}
C {devices/lab_wire.sym} 1100 -220 0 0 {name=l5 lab=TAIL}
N 860 -220 860 -190 {lab=TAIL}
N 1140 -220 1140 -190 {lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -160 0 0 {name=M1A l=2.5u w=600u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
N -200 -160 820 -160 {lab=INN}
N 860 -160 940 -160 {lab=VPH}
C {devices/lab_pin.sym} 940 -160 0 1 {name=l6 lab=VPH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -160 0 1 {name=M1B l=2.5u w=600u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
N -200 -270 1200 -270 {lab=INP}
N 1200 -270 1200 -160 {lab=INP}
N 1200 -160 1180 -160 {lab=INP}
N 1140 -160 1060 -160 {lab=VPH}
C {devices/lab_pin.sym} 1060 -160 0 0 {name=l7 lab=VPH}
T {1500 um2 each for flicker
and offset, weak inversion
for gm1} 890 -110 0 0 0.2 0.2 {}
N 860 -130 860 100 {lab=FA}
N 860 100 1400 100 {lab=FA}
C {devices/lab_wire.sym} 1200 100 0 0 {name=l8 lab=FA}
N 1140 -130 1140 -100 {lab=FB}
N 1140 -100 1600 -100 {lab=FB}
C {devices/lab_wire.sym} 1300 -100 0 0 {name=l9 lab=FB}
N 1600 -100 1600 100 {lab=FB}
N 1600 100 1800 100 {lab=FB}

T {Folded cascode} 1380 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -400 0 1 {name=MLA l=8u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror 5 uA, 384 um2,
VSD(sat) 0.4 V, because
V1 sits 0.51 V below
VPH at ff_hot} 1220 -540 0 0 0.2 0.2 {}
N 1400 -560 1400 -430 {lab=VPH}
N 1400 -400 1380 -400 {lab=VPH}
N 1380 -400 1380 -430 {lab=VPH}
N 1380 -430 1400 -430 {lab=VPH}
N 1440 -400 1440 -340 {lab=XA}
N 1440 -340 1400 -340 {lab=XA}
N 1440 -400 1760 -400 {lab=XA}
C {devices/lab_wire.sym} 1600 -400 0 0 {name=l10 lab=XA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -400 0 0 {name=MLB l=8u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror 5 uA, 384 um2} 1845 -540 0 0 0.2 0.2 {}
N 1800 -560 1800 -430 {lab=VPH}
N 1800 -400 1820 -400 {lab=VPH}
N 1820 -400 1820 -430 {lab=VPH}
N 1820 -430 1800 -430 {lab=VPH}
N 1400 -370 1400 -70 {lab=XA}
N 1800 -370 1800 -70 {lab=OUT}
N 1800 -250 2100 -250 {lab=OUT}

C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -40 0 0 {name=MCA l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode 5 uA} 1180 -20 0 0 0.2 0.2 {}
N 1360 -40 1320 -40 {lab=CN}
C {devices/lab_pin.sym} 1320 -40 0 0 {name=l11 lab=CN}
N 1400 -40 1500 -40 {lab=VNH}
C {devices/lab_pin.sym} 1500 -40 0 1 {name=l12 lab=VNH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 -40 0 1 {name=MCB l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode 5 uA} 1860 -20 0 0 0.2 0.2 {}
N 1840 -40 1880 -40 {lab=CN}
C {devices/lab_pin.sym} 1880 -40 0 1 {name=l13 lab=CN}
N 1800 -40 1700 -40 {lab=VNH}
C {devices/lab_pin.sym} 1700 -40 0 0 {name=l14 lab=VNH}
N 1400 -10 1400 210 {lab=FA}
N 1800 -10 1800 210 {lab=FB}

C {sg13g2_pr/sg13_hv_nmos.sym} 1380 240 0 0 {name=MSA l=30u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink 15 uA, 360 um2,
low gm for noise} 1420 290 0 0 0.2 0.2 {}
N 1360 240 1320 240 {lab=BN}
C {devices/lab_pin.sym} 1320 240 0 0 {name=l15 lab=BN}
N 1400 240 1420 240 {lab=VNH}
N 1420 240 1420 270 {lab=VNH}
N 1420 270 1400 270 {lab=VNH}
N 1400 270 1400 400 {lab=VNH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 240 0 1 {name=MSB l=30u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink 15 uA, 360 um2,
low gm for noise} 1820 290 0 0 0.2 0.2 {}
N 1840 240 1880 240 {lab=BN}
C {devices/lab_pin.sym} 1880 240 0 1 {name=l16 lab=BN}
N 1800 240 1780 240 {lab=VNH}
N 1780 240 1780 270 {lab=VNH}
N 1780 270 1800 270 {lab=VNH}
N 1800 270 1800 400 {lab=VNH}

C {sg13g2_pr/sg13_hv_nmos.sym} 1100 240 0 0 {name=MSU1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {start-up, lifts BN while
the tail drives FA above
BN + VT, off in operation} 900 300 0 0 0.2 0.2 {}
N 1080 240 1040 240 {lab=FA}
C {devices/lab_pin.sym} 1040 240 0 0 {name=l17 lab=FA}
N 1120 210 1120 170 {lab=TAIL}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l18 lab=TAIL}
N 1120 270 1120 310 {lab=BN}
C {devices/lab_pin.sym} 1120 310 0 1 {name=l19 lab=BN}
N 1120 240 1160 240 {lab=VNH}
C {devices/lab_pin.sym} 1160 240 0 1 {name=l20 lab=VNH}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 240 0 1 {name=MSU2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {start-up, FB side} 1990 345 0 0 0.2 0.2 {}
N 2120 240 2160 240 {lab=FB}
C {devices/lab_pin.sym} 2160 240 0 1 {name=l21 lab=FB}
N 2080 210 2080 170 {lab=TAIL}
C {devices/lab_pin.sym} 2080 170 0 0 {name=l22 lab=TAIL}
N 2080 270 2080 310 {lab=BN}
C {devices/lab_pin.sym} 2080 310 0 0 {name=l23 lab=BN}
N 2080 240 2040 240 {lab=VNH}
C {devices/lab_pin.sym} 2040 240 0 0 {name=l24 lab=VNH}
