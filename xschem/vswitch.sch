v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
vswitch.sch : handover switching points from the low rails
============================================================} -300 -760 0 0 0.3 0.3 {}
T {VSW = 2/3 VLV, +/-0.40 V nominal, +/-0.36 V at low rails} -300 -660 0 0 0.2 0.2 {}
T {Equal 100k units, ratio set by count, 2 uA at 0.6 V} -300 -635 0 0 0.2 0.2 {}
T {W = 0.5 um, narrow for area, 194 um long} -300 -610 0 0 0.2 0.2 {}
T {Positive divider} -280 -300 0 0 0.25 0.25 {}
T {Negative divider} -280 260 0 0 0.25 0.25 {}
C {devices/iopin.sym} 400 -330 0 0 {name=p1 lab=VSWP}
C {devices/iopin.sym} 400 330 0 0 {name=p2 lab=VSWN}
C {devices/iopin.sym} -300 -440 0 1 {name=p3 lab=VPL}
C {devices/iopin.sym} -300 440 0 1 {name=p4 lab=VNL}
C {devices/iopin.sym} -300 0 0 1 {name=p5 lab=AGND}
C {devices/iopin.sym} -300 520 0 1 {name=p6 lab=VNH}
C {devices/iopin.sym} -300 -520 0 1 {name=p7 lab=VPH}
C {devices/ipin.sym} -300 -80 0 0 {name=p8 lab=ENA}
C {devices/ipin.sym} -300 80 0 0 {name=p9 lab=ENA_B}

N -300 -440 0 -440 {lab=VPL}
N 0 -440 0 -410 {lab=VPL}
C {sg13g2_pr/rppd.sym} 0 -380 0 0 {name=R1 w=0.5e-6 l=194e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {100k unit, 2 uA at 0.6 V} 180 -405 0 0 0.2 0.2 {}
N 0 -350 0 -330 {lab=VSWP}
N 0 -330 0 -310 {lab=VSWP}
N 0 -330 400 -330 {lab=VSWP}
C {sg13g2_pr/rppd.sym} 0 -280 0 0 {name=R2 w=0.5e-6 l=194e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {100k unit, 2 uA at 0.6 V} 180 -305 0 0 0.2 0.2 {}
N 0 -250 0 -210 {lab=MIDP}
C {devices/lab_wire.sym} 0 -230 0 0 {name=l1 lab=MIDP}
C {sg13g2_pr/rppd.sym} 0 -180 0 0 {name=R3 w=0.5e-6 l=194e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {100k unit, 2 uA at 0.6 V} 180 -205 0 0 0.2 0.2 {}
N 0 -150 0 -110 {lab=SWP}
C {devices/lab_wire.sym} 0 -130 0 0 {name=l2 lab=SWP}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -80 0 0 {name=MSP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {switch, cuts the divider while disabled
1.5 V of drive, about 2 kohm in 200 kohm} 130 -100 0 0 0.2 0.2 {}
N -300 -80 -40 -80 {lab=ENA}
N 0 -80 60 -80 {lab=VNH}
C {devices/lab_pin.sym} 60 -80 0 1 {name=l3 lab=VNH}

N -300 0 0 0 {lab=AGND}
N 0 -50 0 0 {lab=AGND}
N 0 0 0 50 {lab=AGND}

C {sg13g2_pr/sg13_hv_pmos.sym} -20 80 0 0 {name=MSN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {switch, cuts the divider while disabled
twice MSP for the weaker pMOS} 130 60 0 0 0.2 0.2 {}
N -300 80 -40 80 {lab=ENA_B}
N 0 80 60 80 {lab=VPH}
C {devices/lab_pin.sym} 60 80 0 1 {name=l4 lab=VPH}
N 0 110 0 150 {lab=SWN}
C {devices/lab_wire.sym} 0 130 0 0 {name=l5 lab=SWN}
C {sg13g2_pr/rppd.sym} 0 180 0 0 {name=R4 w=0.5e-6 l=194e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {100k unit, 2 uA at 0.6 V} 180 155 0 0 0.2 0.2 {}
N 0 210 0 250 {lab=MIDN}
C {devices/lab_wire.sym} 0 230 0 0 {name=l6 lab=MIDN}
C {sg13g2_pr/rppd.sym} 0 280 0 0 {name=R5 w=0.5e-6 l=194e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {100k unit, 2 uA at 0.6 V} 180 255 0 0 0.2 0.2 {}
N 0 310 0 330 {lab=VSWN}
N 0 330 0 350 {lab=VSWN}
N 0 330 400 330 {lab=VSWN}
C {sg13g2_pr/rppd.sym} 0 380 0 0 {name=R6 w=0.5e-6 l=194e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {100k unit, 2 uA at 0.6 V} 180 355 0 0 0.2 0.2 {}
N 0 410 0 440 {lab=VNL}
N -300 440 0 440 {lab=VNL}
