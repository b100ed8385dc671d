v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
lsup.sch : sequencer rail to the analog rails
============================================================} -180 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -180 130 0 0 {name=p1 lab=A}
C {devices/opin.sym} 1520 0 0 0 {name=p2 lab=Y}
C {devices/opin.sym} 1520 170 0 0 {name=p3 lab=YB}
C {devices/iopin.sym} -180 -160 0 1 {name=p4 lab=DVDD}
C {devices/iopin.sym} -180 -220 0 1 {name=p5 lab=VPH}
C {devices/iopin.sym} -180 220 0 1 {name=p6 lab=VNH}
N -180 -220 1280 -220 {lab=VPH}
N -180 -160 20 -160 {lab=DVDD}
N -180 220 1280 220 {lab=VNH}
N -180 130 340 130 {lab=A}

T {Input inverter, well at DVDD} -40 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MPI l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 um, drives MN2
from 1.08 V at slow
and cold} 90 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MNI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1 um, matches MPI
rise and fall} 90 40 0 0 0.2 0.2 {}
N 20 -160 20 -90 {lab=DVDD}
N 20 -90 20 -60 {lab=DVDD}
N 20 60 20 90 {lab=VNH}
N 20 90 20 220 {lab=VNH}
N -60 -60 -60 130 {lab=A}
N -60 -60 -20 -60 {lab=A}
N -60 60 -20 60 {lab=A}
N 20 -30 20 30 {lab=AB}
N 20 0 260 0 {lab=AB}
N 260 0 260 170 {lab=AB}
N 260 170 640 170 {lab=AB}
N 640 170 640 60 {lab=AB}
N 640 60 680 60 {lab=AB}
C {devices/lab_wire.sym} 200 0 0 0 {name=l1 sig_type=std_logic lab=AB}

T {Cross-coupled core} 400 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -60 0 1 {name=MP1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.5/0.6 um, holds XB
high with 51 to 76 uA} 370 -100 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=MN1 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {12 um, 5x MP1 at ss, -40 C,
VHV +10%, flips from
0.85 V of input swing} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -60 0 0 {name=MP2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.5/0.6 um, holds X
high with 51 to 76 uA} 780 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 60 0 0 {name=MN2 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {12 um, 5x MP2 at ss, -40 C,
VHV +10%, flips from
0.85 V of input swing} 780 40 0 0 0.2 0.2 {}
N 420 -220 420 -90 {lab=VPH}
N 420 -90 420 -60 {lab=VPH}
N 420 60 420 90 {lab=VNH}
N 420 90 420 220 {lab=VNH}
N 720 -220 720 -90 {lab=VPH}
N 720 -90 720 -60 {lab=VPH}
N 720 60 720 90 {lab=VNH}
N 720 90 720 220 {lab=VNH}
N 420 -30 420 30 {lab=XB}
N 720 -30 720 30 {lab=X}
N 340 130 340 60 {lab=A}
N 340 60 380 60 {lab=A}
N 460 -60 480 -60 {lab=X}
N 480 -60 480 -10 {lab=X}
N 480 -10 720 -10 {lab=X}
N 680 -60 660 -60 {lab=XB}
N 660 -60 660 10 {lab=XB}
N 660 10 420 10 {lab=XB}
N 660 -150 660 -60 {lab=XB}
N 660 -150 1220 -150 {lab=XB}
N 720 0 940 0 {lab=X}
C {devices/lab_wire.sym} 880 0 0 0 {name=l2 sig_type=std_logic lab=X}
C {devices/lab_wire.sym} 880 -150 0 0 {name=l3 sig_type=std_logic lab=XB}

T {Output buffers} 960 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -60 0 0 {name=MP4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4 um, drives switch
gates within 10 ns} 1060 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 60 0 0 {name=MN4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2 um, matches MP4} 1060 40 0 0 0.2 0.2 {}
N 940 -60 940 60 {lab=X}
N 940 -60 960 -60 {lab=X}
N 940 60 960 60 {lab=X}
N 1000 -220 1000 -90 {lab=VPH}
N 1000 -90 1000 -60 {lab=VPH}
N 1000 60 1000 90 {lab=VNH}
N 1000 90 1000 220 {lab=VNH}
N 1000 -30 1000 30 {lab=YB}
N 1000 0 1180 0 {lab=YB}
N 1180 0 1180 170 {lab=YB}
N 1180 170 1520 170 {lab=YB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -60 0 0 {name=MP3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4 um, drives switch
gates within 10 ns} 1340 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 60 0 0 {name=MN3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2 um, matches MP3} 1340 40 0 0 0.2 0.2 {}
N 1220 -150 1220 60 {lab=XB}
N 1220 -60 1240 -60 {lab=XB}
N 1220 60 1240 60 {lab=XB}
N 1280 -220 1280 -90 {lab=VPH}
N 1280 -90 1280 -60 {lab=VPH}
N 1280 60 1280 90 {lab=VNH}
N 1280 90 1280 220 {lab=VNH}
N 1280 -30 1280 30 {lab=Y}
N 1280 0 1520 0 {lab=Y}
