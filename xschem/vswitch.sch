v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {vswitch.sch : handover switching points from the low rails} -200 -420 0 0 0.3 0.3 {}
T {VSW = 2/3 VLV, +/-0.40 V nominal, +/-0.36 V at low rails} -200 -380 0 0 0.2 0.2 {}
T {Positive divider} -200 -320 0 0 0.25 0.25 {}
T {Negative divider} 200 -320 0 0 0.25 0.25 {}
T {equal 100k units, ratio set by count; 2 uA at 0.6 V} -200 -290 0 0 0.2 0.2 {}
T {W = 0.5 um, narrow for area; 194 um long} -200 -270 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VSWP}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=VSWN}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=VPL}
C {devices/iopin.sym} -300 -110 0 0 {name=p4 lab=VNL}
C {devices/iopin.sym} -300 -80 0 0 {name=p5 lab=AGND}
C {devices/iopin.sym} -300 -50 0 0 {name=p6 lab=VNH}
C {devices/iopin.sym} -300 40 0 0 {name=p29 lab=VPH}
C {devices/ipin.sym} -300 -20 0 0 {name=p19 lab=ENA}
C {devices/ipin.sym} -300 10 0 0 {name=p20 lab=ENA_B}
C {sg13g2_pr/rppd.sym} -100 -200 0 0 {name=R1 w=0.5e-6 l=194e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {100k unit, 2 uA at 0.6 V} -60 -190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -100 -230 0 0 {name=p7 lab=VPL}
C {devices/lab_pin.sym} -100 -170 0 0 {name=p8 lab=VSWP}
C {sg13g2_pr/rppd.sym} -100 -100 0 0 {name=R2 w=0.5e-6 l=194e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {100k unit, 2 uA at 0.6 V} -60 -90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -100 -130 0 0 {name=p9 lab=VSWP}
C {devices/lab_pin.sym} -100 -70 0 0 {name=p10 lab=MIDP}
C {sg13g2_pr/rppd.sym} -100 0 0 0 {name=R3 w=0.5e-6 l=194e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {100k unit, 2 uA at 0.6 V} -60 10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -100 -30 0 0 {name=p11 lab=MIDP}
C {devices/lab_pin.sym} -100 30 0 0 {name=p12 lab=SWP}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 100 0 0 {name=MSP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {switch, cuts the divider while disabled; 1.5 V of drive, about 2 kohm in 200 kohm} -40 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -60 70 0 1 {name=p21 lab=SWP}
C {devices/lab_pin.sym} -100 100 0 0 {name=p22 lab=ENA}
C {devices/lab_pin.sym} -60 130 0 1 {name=p23 lab=AGND}
C {devices/lab_pin.sym} -60 100 0 1 {name=p24 lab=VNH}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=R4 w=0.5e-6 l=194e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {100k unit, 2 uA at 0.6 V} 340 -190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 300 -230 0 0 {name=p13 lab=SWN}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -300 0 0 {name=MSN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {switch, cuts the divider while disabled; twice MSP for the weaker pMOS} 360 -340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 -330 0 1 {name=p25 lab=AGND}
C {devices/lab_pin.sym} 300 -300 0 0 {name=p26 lab=ENA_B}
C {devices/lab_pin.sym} 340 -270 0 1 {name=p27 lab=SWN}
C {devices/lab_pin.sym} 340 -300 0 1 {name=p28 lab=VPH}
C {devices/lab_pin.sym} 300 -170 0 0 {name=p14 lab=MIDN}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=R5 w=0.5e-6 l=194e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {100k unit, 2 uA at 0.6 V} 340 -90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 300 -130 0 0 {name=p15 lab=MIDN}
C {devices/lab_pin.sym} 300 -70 0 0 {name=p16 lab=VSWN}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R6 w=0.5e-6 l=194e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {100k unit, 2 uA at 0.6 V} 340 10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 300 -30 0 0 {name=p17 lab=VSWN}
C {devices/lab_pin.sym} 300 30 0 0 {name=p18 lab=VNL}
