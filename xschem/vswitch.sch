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
C {devices/lab_pin.sym} -100 30 0 0 {name=p12 lab=AGND}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=R4 w=0.5e-6 l=194e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {100k unit, 2 uA at 0.6 V} 340 -190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 300 -230 0 0 {name=p13 lab=AGND}
C {devices/lab_pin.sym} 300 -170 0 0 {name=p14 lab=MIDN}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=R5 w=0.5e-6 l=194e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {100k unit, 2 uA at 0.6 V} 340 -90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 300 -130 0 0 {name=p15 lab=MIDN}
C {devices/lab_pin.sym} 300 -70 0 0 {name=p16 lab=VSWN}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R6 w=0.5e-6 l=194e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {100k unit, 2 uA at 0.6 V} 340 10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 300 -30 0 0 {name=p17 lab=VSWN}
C {devices/lab_pin.sym} 300 30 0 0 {name=p18 lab=VNL}
