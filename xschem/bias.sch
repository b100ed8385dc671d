v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias.sch : beta-multiplier bias and trim DAC reference
============================================================} -300 -620 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -240 0 0 {name=p1 lab=ENA}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=ENA_B}
C {devices/opin.sym} 2700 -200 0 0 {name=p3 lab=IB_S1}
C {devices/opin.sym} 2700 -140 0 0 {name=p4 lab=IB_DRV}
C {devices/opin.sym} 2700 -80 0 0 {name=p5 lab=IB_HO}
C {devices/opin.sym} 2700 -20 0 0 {name=p6 lab=IB_CMP}
C {devices/opin.sym} 2700 -330 0 0 {name=p7 lab=IB_DAC}
C {devices/iopin.sym} -300 -400 0 1 {name=p8 lab=VPH}
C {devices/iopin.sym} -300 400 0 1 {name=p9 lab=VNH}
C {devices/iopin.sym} -300 300 0 1 {name=p10 lab=AGND}
N -300 -400 1860 -400 {lab=VPH}
N -300 400 2520 400 {lab=VNH}

T {Beta multiplier core} -100 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -240 0 0 {name=MPD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {switch} -120 -195 0 0 0.2 0.2 {}
N -300 -240 -180 -240 {lab=ENA}
N -140 -400 -140 -270 {lab=VPH}
N -140 -270 -140 -240 {lab=VPH}
N -140 -210 -140 -170 {lab=PG}
N -140 -170 100 -170 {lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -240 0 1 {name=MP1 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long L for mirror matching} 80 -310 0 1 0.2 0.2 {}
N 100 -400 100 -270 {lab=VPH}
N 100 -270 100 -240 {lab=VPH}
N 100 -210 100 50 {lab=PG}
N 100 -170 180 -170 {lab=PG}
N 180 -170 180 -240 {lab=PG}
N 140 -240 260 -240 {lab=PG}
C {devices/lab_wire.sym} 100 -100 0 0 {name=l1 sig_type=std_logic lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -240 0 0 {name=MP2 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches MP1} 320 -190 0 0 0.2 0.2 {}
N 300 -400 300 -270 {lab=VPH}
N 300 -270 300 -240 {lab=VPH}
N 300 -210 300 50 {lab=NG}
C {devices/lab_wire.sym} 300 -100 0 1 {name=l2 sig_type=std_logic lab=NG}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 80 0 1 {name=MN2 l=1u w=80u ng=8 m=8 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 80 0 0 {name=l3 lab=VNH}
T {K = 8 copies of MN1} 85 125 0 1 0.2 0.2 {}
N 100 80 40 80 {lab=VNH}
N 100 110 100 170 {lab=NR}
C {devices/lab_wire.sym} 100 140 0 1 {name=l4 sig_type=std_logic lab=NR}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=RB w=2u l=100u model=rppd body=VNH spiceprefix=X b=0 m=1}
T {sets 5 uA,
n UT ln8 / RB} 85 195 0 1 0.2 0.2 {}
N 100 230 100 400 {lab=VNH}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 80 0 0 {name=MN1 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak inversion at 5 uA} 320 130 0 0 0.2 0.2 {}
N 300 80 300 110 {lab=VNH}
N 300 110 300 400 {lab=VNH}
N 140 80 260 80 {lab=NG}
N 300 10 220 10 {lab=NG}
N 220 10 220 80 {lab=NG}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 80 0 1 {name=MND1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 80 0 1 {name=l5 lab=ENA_B}
T {switch} 500 130 0 0 0.2 0.2 {}
N 480 80 480 110 {lab=VNH}
N 480 110 480 400 {lab=VNH}
N 480 50 480 -30 {lab=NG}
N 300 -30 660 -30 {lab=NG}

T {Start-up} 620 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -240 0 0 {name=MS0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -240 0 0 {name=l6 lab=ENA_B}
T {switch, no
current while off} 690 -200 0 0 0.2 0.2 {}
N 660 -400 660 -270 {lab=VPH}
N 660 -270 660 -240 {lab=VPH}
N 660 -210 660 -150 {lab=SA}
C {devices/lab_wire.sym} 660 -160 0 0 {name=l7 sig_type=std_logic lab=SA}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -120 0 1 {name=MS1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l8 lab=VPH}
T {weak kick into NG} 590 -70 0 1 0.2 0.2 {}
N 660 -120 600 -120 {lab=VPH}
N 660 -90 660 -30 {lab=NG}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -240 0 0 {name=MS2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -240 0 0 {name=l9 lab=PG}
T {0.5 uA sense,
lifts SU} 820 -195 0 0 0.2 0.2 {}
N 800 -400 800 -270 {lab=VPH}
N 800 -270 800 -240 {lab=VPH}
N 800 -210 800 50 {lab=SU}
N 700 -120 800 -120 {lab=SU}
C {devices/lab_wire.sym} 800 -60 0 1 {name=l10 sig_type=std_logic lab=SU}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 80 0 0 {name=MS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 80 0 0 {name=l11 lab=ENA_B}
T {arms start-up
while off} 820 130 0 0 0.2 0.2 {}
N 800 80 800 110 {lab=VNH}
N 800 110 800 400 {lab=VNH}

T {VGS / R branch} 980 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -240 0 0 {name=MP4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -240 0 0 {name=l12 lab=PG}
T {1 uA bias
of MN4} 1130 -195 0 0 0.2 0.2 {}
N 1120 -400 1120 -270 {lab=VPH}
N 1120 -270 1120 -240 {lab=VPH}
N 1120 -210 1120 50 {lab=CY}
C {devices/lab_wire.sym} 1120 -100 0 0 {name=l13 sig_type=std_logic lab=CY}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 80 0 1 {name=MN4 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {VGS reference} 1110 130 0 1 0.2 0.2 {}
N 1120 80 1120 110 {lab=VNH}
N 1120 110 1120 400 {lab=VNH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MND3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 200 0 0 {name=l14 lab=ENA_B}
T {switch} 1040 250 0 0 0.2 0.2 {}
N 1020 200 1020 230 {lab=VNH}
N 1020 230 1020 400 {lab=VNH}
N 1020 170 1020 0 {lab=CY}
N 1020 0 1120 0 {lab=CY}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -120 0 1 {name=MPD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -120 0 1 {name=l15 lab=ENA}
T {switch} 1230 -75 0 0 0.2 0.2 {}
N 1220 -400 1220 -150 {lab=VPH}
N 1220 -150 1220 -120 {lab=VPH}
N 1220 -90 1320 -90 {lab=PZ}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -240 0 1 {name=MP5 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {collects
VGS / R2} 1410 -205 0 0 0.2 0.2 {}
N 1320 -400 1320 -270 {lab=VPH}
N 1320 -270 1320 -240 {lab=VPH}
N 1320 -210 1320 -70 {lab=PZ}
N 1320 -170 1400 -170 {lab=PZ}
N 1400 -170 1400 -240 {lab=PZ}
N 1360 -240 1460 -240 {lab=PZ}
C {devices/lab_wire.sym} 1320 -120 0 1 {name=l16 sig_type=std_logic lab=PZ}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -40 0 0 {name=MN5 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -40 0 1 {name=l17 lab=VNH}
T {follower into R2} 1340 10 0 0 0.2 0.2 {}
N 1320 -40 1380 -40 {lab=VNH}
N 1120 -40 1280 -40 {lab=CY}
N 1320 -10 1320 110 {lab=CX}
N 1160 80 1320 80 {lab=CX}
C {devices/lab_wire.sym} 1260 80 0 0 {name=l18 sig_type=std_logic lab=CX}
C {sg13g2_pr/rppd.sym} 1320 140 0 0 {name=R2 w=1u l=1160u model=rppd body=VNH spiceprefix=X b=0 m=1}
T {VGS / R2 = 2 uA} 1305 150 0 1 0.2 0.2 {}
N 1320 170 1320 400 {lab=VNH}

T {Trim DAC reference, 0.8 uA sourced} 1460 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -240 0 0 {name=MP7 l=4.34u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {VGS / R share,
set for flat LSB} 1510 -150 0 0 0.2 0.2 {}
N 1500 -400 1500 -270 {lab=VPH}
N 1500 -270 1500 -240 {lab=VPH}
N 1500 -210 1500 -170 {lab=IB_DAC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -240 0 0 {name=MP6 l=6.7u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -240 0 0 {name=l19 lab=PG}
T {PTAT share,
set for flat LSB} 1730 -300 0 0 0.2 0.2 {}
N 1660 -400 1660 -270 {lab=VPH}
N 1660 -270 1660 -240 {lab=VPH}
N 1660 -210 1660 -170 {lab=IB_DAC}
N 1500 -170 1720 -170 {lab=IB_DAC}
N 1720 -170 1720 -330 {lab=IB_DAC}
N 1720 -330 2700 -330 {lab=IB_DAC}

T {Output mirrors} 1740 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 -240 0 0 {name=MP3 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -240 0 0 {name=l20 lab=PG}
T {5 uA into NB} 1880 -190 0 0 0.2 0.2 {}
N 1860 -400 1860 -270 {lab=VPH}
N 1860 -270 1860 -240 {lab=VPH}
N 1860 -210 1860 50 {lab=NB}
C {devices/lab_wire.sym} 1860 -100 0 0 {name=l21 sig_type=std_logic lab=NB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 260 0 0 {name=MND2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 260 0 0 {name=l22 lab=ENA_B}
T {switch} 1780 310 0 0 0.2 0.2 {}
N 1760 260 1760 290 {lab=VNH}
N 1760 290 1760 400 {lab=VNH}
N 1760 230 1760 0 {lab=NB}
N 1760 0 1860 0 {lab=NB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 80 0 1 {name=MN3 l=4u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {24 um2, strong
inversion} 1875 250 0 0 0.2 0.2 {}
N 1860 80 1860 110 {lab=VNH}
N 1860 110 1860 400 {lab=VNH}
N 1860 20 1920 20 {lab=NB}
N 1920 20 1920 160 {lab=NB}
N 1900 80 1920 80 {lab=NB}
N 1920 160 2460 160 {lab=NB}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 80 0 0 {name=MO1 l=4u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches MN3} 2050 120 0 0 0.2 0.2 {}
N 2000 80 1980 80 {lab=NB}
N 1980 80 1980 160 {lab=NB}
N 2040 80 2040 110 {lab=VNH}
N 2040 110 2040 400 {lab=VNH}
N 2040 50 2040 -200 {lab=IB_S1}
N 2040 -200 2700 -200 {lab=IB_S1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 80 0 0 {name=MO2 l=4u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches MN3} 2210 120 0 0 0.2 0.2 {}
N 2160 80 2140 80 {lab=NB}
N 2140 80 2140 160 {lab=NB}
N 2200 80 2200 110 {lab=VNH}
N 2200 110 2200 400 {lab=VNH}
N 2200 50 2200 -140 {lab=IB_DRV}
N 2200 -140 2700 -140 {lab=IB_DRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 80 0 0 {name=MO3 l=4u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches MN3} 2370 120 0 0 0.2 0.2 {}
N 2320 80 2300 80 {lab=NB}
N 2300 80 2300 160 {lab=NB}
N 2360 80 2360 110 {lab=VNH}
N 2360 110 2360 400 {lab=VNH}
N 2360 50 2360 -80 {lab=IB_HO}
N 2360 -80 2700 -80 {lab=IB_HO}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 80 0 0 {name=MO4 l=4u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches MN3} 2530 120 0 0 0.2 0.2 {}
N 2480 80 2460 80 {lab=NB}
N 2460 80 2460 160 {lab=NB}
N 2520 80 2520 110 {lab=VNH}
N 2520 110 2520 400 {lab=VNH}
N 2520 50 2520 -20 {lab=IB_CMP}
N 2520 -20 2700 -20 {lab=IB_CMP}
