v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
comparator.sch : offset comparator with preamplifier and latch
============================================================} -300 -720 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -140 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 -520 0 0 {name=p2 lab=INM}
C {devices/ipin.sym} -300 200 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -300 240 0 0 {name=p4 lab=CLK_B}
C {devices/ipin.sym} -300 300 0 0 {name=p5 lab=EN}
C {devices/ipin.sym} -300 340 0 0 {name=p6 lab=EN_B}
C {devices/iopin.sym} -300 -250 0 1 {name=p7 lab=IB}
C {devices/opin.sym} 3400 20 0 0 {name=p8 lab=Q}
C {devices/opin.sym} 3400 480 0 0 {name=p9 lab=QB}
C {devices/iopin.sym} -300 -560 0 1 {name=p10 lab=VPH}
C {devices/iopin.sym} -300 560 0 1 {name=p11 lab=VNH}
N -300 -560 2920 -560 {lab=VPH}
N -300 560 3060 560 {lab=VNH}

T {Bias and power-down} 0 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -440 0 0 {name=MB0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 60 -440 0 0 {name=l1 lab=EN_B}
T {switch, opens
IB while off} 120 -398 0 0 0.2 0.2 {}
N 100 -560 100 -470 {lab=VPH}
N 100 -470 100 -440 {lab=VPH}
N 100 -410 100 -350 {lab=BS}
C {devices/lab_wire.sym} 100 -380 0 0 {name=l2 sig_type=std_logic lab=BS}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -320 0 1 {name=MB1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 -320 0 0 {name=l3 lab=VPH}
T {takes 5 uA
from IB} 0 -300 0 1 0.2 0.2 {}
N 100 -320 40 -320 {lab=VPH}
N 100 -290 100 -250 {lab=IB}
N -300 -250 220 -250 {lab=IB}
N 220 -250 220 -320 {lab=IB}
N 140 -320 260 -320 {lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -440 0 0 {name=MT0 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -440 0 0 {name=l4 lab=EN_B}
T {switch,
twice MB0} 320 -398 0 0 0.2 0.2 {}
N 300 -560 300 -470 {lab=VPH}
N 300 -470 300 -440 {lab=VPH}
N 300 -410 300 -350 {lab=TS}
C {devices/lab_wire.sym} 300 -380 0 0 {name=l5 sig_type=std_logic lab=TS}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -320 0 0 {name=MT1 l=2u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -320 0 1 {name=l6 lab=VPH}
T {10 uA tail} 320 -270 0 0 0.2 0.2 {}
N 300 -320 360 -320 {lab=VPH}
N 300 -290 300 -200 {lab=TAIL}
N 160 -200 440 -200 {lab=TAIL}
C {devices/lab_wire.sym} 390 -200 0 0 {name=l7 sig_type=std_logic lab=TAIL}

T {Preamplifier} 160 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -140 0 0 {name=MI1 l=3.5u w=560u ng=56 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1960 um2,
weak inversion} 110 -100 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -140 0 1 {name=MI2 l=3.5u w=560u ng=56 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches MI1} 540 -120 0 0 0.2 0.2 {}
N 160 -200 160 -170 {lab=TAIL}
N 440 -200 440 -170 {lab=TAIL}
N 160 -140 300 -140 {lab=VPH}
N 300 -140 440 -140 {lab=VPH}
N 300 -140 300 -165 {lab=VPH}
C {devices/lab_pin.sym} 300 -165 0 1 {name=l8 lab=VPH}
N -300 -140 120 -140 {lab=INP}
N -300 -520 520 -520 {lab=INM}
N 520 -520 520 -140 {lab=INM}
N 520 -140 480 -140 {lab=INM}
C {sg13g2_pr/rppd.sym} 160 200 0 0 {name=RL1 w=1u l=845u model=rppd body=VNH spiceprefix=X b=0 m=1}
T {220 kohm,
gain 20} 145 190 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 200 0 0 {name=RL2 w=1u l=845u model=rppd body=VNH spiceprefix=X b=0 m=1}
T {matches RL1} 550 180 0 0 0.2 0.2 {}
N 160 -110 160 170 {lab=OM}
N 440 -110 440 170 {lab=OP}
N 160 230 160 560 {lab=VNH}
N 440 230 440 560 {lab=VNH}
N 440 -60 900 -60 {lab=OP}
N 900 -60 900 120 {lab=OP}
N 900 120 960 120 {lab=OP}
N 160 -20 860 -20 {lab=OM}
N 860 -20 860 480 {lab=OM}
N 860 480 1480 480 {lab=OM}
N 1480 480 1480 120 {lab=OM}
N 1480 120 1440 120 {lab=OM}
C {devices/lab_wire.sym} 640 -60 0 0 {name=l9 sig_type=std_logic lab=OP}
C {devices/lab_wire.sym} 640 -20 0 0 {name=l10 sig_type=std_logic lab=OM}

T {Regenerative latch} 1000 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -400 0 1 {name=ML5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {regeneration} 1080 -440 0 0 0.2 0.2 {}
N 1000 -560 1000 -430 {lab=VPH}
N 1000 -430 1000 -400 {lab=VPH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -200 0 1 {name=ML3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l11 lab=VNH}
T {regeneration} 1080 -190 0 0 0.2 0.2 {}
N 1000 -200 940 -200 {lab=VNH}
N 1040 -400 1060 -400 {lab=Y2}
N 1060 -400 1060 -200 {lab=Y2}
N 1040 -200 1060 -200 {lab=Y2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -400 0 0 {name=ML6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {regeneration} 1320 -440 0 1 0.2 0.2 {}
N 1400 -560 1400 -430 {lab=VPH}
N 1400 -430 1400 -400 {lab=VPH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -200 0 0 {name=ML4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -200 0 1 {name=l12 lab=VNH}
T {regeneration} 1320 -190 0 1 0.2 0.2 {}
N 1400 -200 1460 -200 {lab=VNH}
N 1360 -400 1340 -400 {lab=Y1}
N 1340 -400 1340 -200 {lab=Y1}
N 1360 -200 1340 -200 {lab=Y1}
N 1000 -370 1000 -230 {lab=Y1}
N 1400 -370 1400 -230 {lab=Y2}
N 1000 -330 1340 -330 {lab=Y1}
N 1400 -290 1060 -290 {lab=Y2}
C {devices/lab_wire.sym} 1000 -290 0 0 {name=l13 sig_type=std_logic lab=Y1}
C {devices/lab_wire.sym} 1400 -320 0 1 {name=l14 sig_type=std_logic lab=Y2}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -400 0 0 {name=MR1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -400 0 0 {name=l15 lab=CLK}
T {reset} 800 -350 0 0 0.2 0.2 {}
N 780 -560 780 -430 {lab=VPH}
N 780 -430 780 -400 {lab=VPH}
N 780 -370 780 -250 {lab=Y1}
N 780 -250 1000 -250 {lab=Y1}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MR3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l16 lab=CLK}
T {reset} 640 -350 0 0 0.2 0.2 {}
N 620 -560 620 -430 {lab=VPH}
N 620 -430 620 -400 {lab=VPH}
N 620 -370 620 -100 {lab=X1}
N 620 -100 1000 -100 {lab=X1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -400 0 1 {name=MR2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 -400 0 1 {name=l17 lab=CLK}
T {reset} 1600 -350 0 1 0.2 0.2 {}
N 1620 -560 1620 -430 {lab=VPH}
N 1620 -430 1620 -400 {lab=VPH}
N 1620 -370 1620 -250 {lab=Y2}
N 1400 -250 1620 -250 {lab=Y2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -400 0 1 {name=MR4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l18 lab=CLK}
T {reset} 1760 -350 0 1 0.2 0.2 {}
N 1780 -560 1780 -430 {lab=VPH}
N 1780 -430 1780 -400 {lab=VPH}
N 1780 -370 1780 -100 {lab=X2}
N 1400 -100 1780 -100 {lab=X2}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 120 0 0 {name=ML1 l=4u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {64 um2, offset
over preamp gain} 1020 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 120 0 1 {name=ML2 l=4u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches ML1} 1380 160 0 1 0.2 0.2 {}
N 1000 -170 1000 90 {lab=X1}
N 1400 -170 1400 90 {lab=X2}
C {devices/lab_wire.sym} 1000 40 0 0 {name=l19 sig_type=std_logic lab=X1}
C {devices/lab_wire.sym} 1400 40 0 1 {name=l20 sig_type=std_logic lab=X2}
N 1000 120 1200 120 {lab=VNH}
N 1200 120 1400 120 {lab=VNH}
N 1200 120 1200 95 {lab=VNH}
C {devices/lab_pin.sym} 1200 95 0 1 {name=l21 lab=VNH}
N 1000 150 1000 200 {lab=LT}
N 1400 150 1400 200 {lab=LT}
N 1000 200 1400 200 {lab=LT}
N 1200 200 1200 270 {lab=LT}
C {devices/lab_wire.sym} 1320 200 0 0 {name=l22 sig_type=std_logic lab=LT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 300 0 0 {name=ML0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l23 lab=CLK}
T {latch tail} 1220 345 0 0 0.2 0.2 {}
N 1200 300 1200 330 {lab=VNH}
N 1200 330 1200 560 {lab=VNH}

T {Buffers} 1940 -640 0 0 0.25 0.25 {}
N 1340 -500 1340 -400 {lab=Y1}
N 1340 -500 2120 -500 {lab=Y1}
N 1620 -250 1920 -250 {lab=Y2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -320 0 0 {name=MV3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {equal load on
Y1 and Y2} 2000 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 -100 0 0 {name=MV4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {equal load on
Y1 and Y2} 2000 -55 0 0 0.2 0.2 {}
N 1980 -560 1980 -350 {lab=VPH}
N 1980 -350 1980 -320 {lab=VPH}
N 1980 -100 1980 -70 {lab=VNH}
N 1980 -70 1980 560 {lab=VNH}
N 1920 -320 1920 -100 {lab=Y2}
N 1920 -320 1940 -320 {lab=Y2}
N 1920 -100 1940 -100 {lab=Y2}
N 1980 -290 1980 -130 {lab=R}
N 1980 -210 2080 -210 {lab=R}
N 2080 -210 2080 400 {lab=R}
N 2080 400 2680 400 {lab=R}
C {devices/lab_wire.sym} 2080 300 0 0 {name=l24 sig_type=std_logic lab=R}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 -320 0 0 {name=MV1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {equal load on
Y1 and Y2} 2200 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 -100 0 0 {name=MV2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {equal load on
Y1 and Y2} 2200 -55 0 0 0.2 0.2 {}
N 2180 -560 2180 -350 {lab=VPH}
N 2180 -350 2180 -320 {lab=VPH}
N 2180 -100 2180 -70 {lab=VNH}
N 2180 -70 2180 560 {lab=VNH}
N 2120 -500 2120 -100 {lab=Y1}
N 2120 -320 2140 -320 {lab=Y1}
N 2120 -100 2140 -100 {lab=Y1}
N 2180 -290 2180 -130 {lab=S}
N 2180 -210 2340 -210 {lab=S}
C {devices/lab_wire.sym} 2290 -210 0 0 {name=l25 sig_type=std_logic lab=S}

T {Set-reset latch} 2400 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 -400 0 0 {name=MQ7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {NOR, series pMOS} 2500 -430 0 0 0.2 0.2 {}
N 2440 -560 2440 -430 {lab=VPH}
N 2440 -430 2440 -400 {lab=VPH}
N 2440 -370 2440 -310 {lab=QP3}
C {devices/lab_wire.sym} 2440 -330 0 0 {name=l26 sig_type=std_logic lab=QP3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -280 0 1 {name=MQ8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 -280 0 0 {name=l27 lab=VPH}
T {NOR, series pMOS} 2500 -250 0 0 0.2 0.2 {}
N 2440 -280 2380 -280 {lab=VPH}
N 2440 -250 2440 70 {lab=QB}
N 2440 20 2580 20 {lab=QB}
N 2580 20 2580 70 {lab=QB}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 100 0 0 {name=MQ9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NOR, minimum} 2430 160 0 1 0.2 0.2 {}
N 2440 100 2440 130 {lab=VNH}
N 2440 130 2440 560 {lab=VNH}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 100 0 1 {name=MQ10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NOR,
minimum} 2590 160 0 0 0.2 0.2 {}
N 2580 100 2580 130 {lab=VNH}
N 2580 130 2580 560 {lab=VNH}
N 2340 -400 2340 100 {lab=S}
N 2340 -400 2400 -400 {lab=S}
N 2340 100 2400 100 {lab=S}
N 2640 -280 2640 100 {lab=Q}
N 2480 -280 2640 -280 {lab=Q}
N 2620 100 2640 100 {lab=Q}
N 2440 -150 2800 -150 {lab=QB}
C {devices/lab_wire.sym} 2760 -150 0 0 {name=l28 sig_type=std_logic lab=QB}

C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -400 0 0 {name=MQ1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {NOR, series pMOS} 2990 -410 0 0 0.2 0.2 {}
N 2920 -560 2920 -430 {lab=VPH}
N 2920 -430 2920 -400 {lab=VPH}
N 2920 -370 2920 -310 {lab=QP1}
C {devices/lab_wire.sym} 2920 -340 0 1 {name=l29 sig_type=std_logic lab=QP1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -280 0 0 {name=MQ2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 -280 0 1 {name=l30 lab=VPH}
T {NOR, series pMOS} 3040 -290 0 0 0.2 0.2 {}
N 2920 -280 2980 -280 {lab=VPH}
N 2920 -250 2920 -190 {lab=QP2}
C {devices/lab_wire.sym} 2920 -220 0 1 {name=l31 sig_type=std_logic lab=QP2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -160 0 0 {name=MQ3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 -160 0 0 {name=l32 lab=EN_B}
C {devices/lab_pin.sym} 2980 -160 0 1 {name=l33 lab=VPH}
T {NOR, series pMOS} 3040 -170 0 0 0.2 0.2 {}
N 2920 -160 2980 -160 {lab=VPH}
N 2920 -130 2920 20 {lab=Q}
N 2740 20 3400 20 {lab=Q}
N 2740 20 2740 70 {lab=Q}
N 2860 20 2860 70 {lab=Q}
N 3060 20 3060 70 {lab=Q}
N 2920 -60 2640 -60 {lab=Q}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 100 0 0 {name=MQ4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NOR,
minimum} 2750 160 0 0 0.2 0.2 {}
N 2740 100 2740 130 {lab=VNH}
N 2740 130 2740 560 {lab=VNH}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 100 0 0 {name=MQ5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NOR,
minimum} 2870 160 0 0 0.2 0.2 {}
N 2860 100 2860 130 {lab=VNH}
N 2860 130 2860 560 {lab=VNH}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 100 0 0 {name=MQ6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l34 lab=EN_B}
T {clears Q
while off} 3070 160 0 0 0.2 0.2 {}
N 3060 100 3060 130 {lab=VNH}
N 3060 130 3060 560 {lab=VNH}
N 2680 400 2680 -400 {lab=R}
N 2680 -400 2880 -400 {lab=R}
N 2680 100 2700 100 {lab=R}
N 2800 -280 2800 480 {lab=QB}
N 2800 -280 2880 -280 {lab=QB}
N 2800 100 2820 100 {lab=QB}
N 2800 480 3400 480 {lab=QB}
