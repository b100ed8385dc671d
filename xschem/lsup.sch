v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lsup.sch : sequencer rail to the analog rails} -400 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -340 0 0 {name=p1 lab=A}
C {devices/opin.sym} -300 -340 0 0 {name=p2 lab=Y}
C {devices/opin.sym} -300 -300 0 0 {name=p3 lab=YB}
C {devices/iopin.sym} -400 -300 0 0 {name=p4 lab=DVDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p5 lab=VPH}
C {devices/iopin.sym} -400 -220 0 0 {name=p6 lab=VNH}
T {Input inverter, well at DVDD} -60 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=MPI l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l7 lab=DVDD}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l8 lab=A}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l9 lab=AB}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l10 lab=DVDD}
T {2 um, drives MN2 from 1.08 V at slow and cold} 120 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11 lab=AB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l12 lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 lab=VNH}
C {devices/lab_pin.sym} 20 0 0 1 {name=l14 lab=VNH}
T {1 um, matches MPI rise and fall} 120 -20 0 0 0.2 0.2 {}
T {Cross-coupled core} 340 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -120 0 0 {name=MP1 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l15 lab=VPH}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l16 lab=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l17 lab=XB}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l18 lab=VPH}
T {L = 3 um, weak, so MN1 wins on 1.08 V at VHV +10%} 520 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -120 0 0 {name=MP2 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l19 lab=VPH}
C {devices/lab_pin.sym} 780 -120 0 0 {name=l20 lab=XB}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l21 lab=X}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l22 lab=VPH}
T {L = 3 um, weak, so MN2 wins on 1.08 V at VHV +10%} 920 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l23 lab=XB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l24 lab=A}
C {devices/lab_pin.sym} 420 30 0 1 {name=l25 lab=VNH}
C {devices/lab_pin.sym} 420 0 0 1 {name=l26 lab=VNH}
T {4 um, 1.08 V gate drive against MP1 at 3.3 V} 520 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l27 lab=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l28 lab=AB}
C {devices/lab_pin.sym} 820 30 0 1 {name=l29 lab=VNH}
C {devices/lab_pin.sym} 820 0 0 1 {name=l30 lab=VNH}
T {4 um, 1.08 V gate drive against MP2 at 3.3 V} 920 -20 0 0 0.2 0.2 {}
T {Output buffers} 1140 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -120 0 0 {name=MP3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l31 lab=VPH}
C {devices/lab_pin.sym} 1180 -120 0 0 {name=l32 lab=XB}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l33 lab=Y}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l34 lab=VPH}
T {4 um, drives switch gates within 10 ns} 1320 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l35 lab=Y}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l36 lab=XB}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l37 lab=VNH}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l38 lab=VNH}
T {2 um, matches MP3} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -120 0 0 {name=MP4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l39 lab=VPH}
C {devices/lab_pin.sym} 1580 -120 0 0 {name=l40 lab=X}
C {devices/lab_pin.sym} 1620 -90 0 1 {name=l41 lab=YB}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l42 lab=VPH}
T {4 um, drives switch gates within 10 ns} 1720 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MN4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l43 lab=YB}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l44 lab=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l45 lab=VNH}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l46 lab=VNH}
T {2 um, matches MP4} 1720 -20 0 0 0.2 0.2 {}
