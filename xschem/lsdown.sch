v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
lsdown.sch : comparator decision to the sequencer rail
============================================================} -180 -260 0 0 0.3 0.3 {}
C {devices/ipin.sym} -180 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 160 0 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -180 -130 0 1 {name=p3 lab=DVDD}
C {devices/iopin.sym} -180 130 0 1 {name=p4 lab=VNH}
N -180 -130 20 -130 {lab=DVDD}
N -180 130 20 130 {lab=VNH}
N -180 0 -60 0 {lab=A}
N -60 -60 -60 60 {lab=A}
N -60 -60 -20 -60 {lab=A}
N -60 60 -20 60 {lab=A}
N 20 -30 20 30 {lab=Y}
N 20 0 160 0 {lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -130 20 -90 {lab=DVDD}
N 20 -90 20 -60 {lab=DVDD}
T {2 um, well at DVDD,
only 1.08 V of drive
at slow and cold} 90 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 60 20 90 {lab=VNH}
N 20 90 20 130 {lab=VNH}
T {1 um, full VPH drive,
pulls Y low within 5 ns} 90 40 0 0 0.2 0.2 {}
