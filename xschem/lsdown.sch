v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lsdown.sch : comparator decision to the sequencer rail} -400 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -340 0 0 {name=p1 lab=A}
C {devices/opin.sym} -300 -340 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -400 -300 0 0 {name=p3 lab=DVDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p4 lab=VNH}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l5 lab=DVDD}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l7 lab=Y}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l8 lab=DVDD}
T {2 um, well at DVDD, only 1.08 V of drive at slow and cold} 120 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=Y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=VNH}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=VNH}
T {1 um, full VPH drive, pulls Y low within 5 ns} 120 -20 0 0 0.2 0.2 {}
