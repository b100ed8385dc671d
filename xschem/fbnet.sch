v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
fbnet.sch : gain resistors and mute isolation
============================================================} -450 -860 0 0 0.3 0.3 {}
T {Gain -1 from equal 10k rppd arms, two 5k units each, interleaved in layout} -450 -760 0 0 0.2 0.2 {}
T {MUTE high cuts Rin at SUM and ties SUM to AGND through a matched 10k,
so a tone on IN never reaches the load while the offset is trimmed} -450 -735 0 0 0.2 0.2 {}
T {W = 2 um for matching and 1/f, 38.3 um long for 5k} -450 -685 0 0 0.2 0.2 {}
C {devices/iopin.sym} -450 -460 0 1 {name=p1 lab=IN}
C {devices/iopin.sym} 2250 0 0 0 {name=p2 lab=SUM}
C {devices/iopin.sym} 2250 -460 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -450 -540 0 1 {name=p4 lab=AGND}
C {devices/ipin.sym} -450 100 0 0 {name=p5 lab=MUTE}
C {devices/ipin.sym} -450 140 0 0 {name=p6 lab=MUTE_B}
C {devices/iopin.sym} -450 -600 0 1 {name=p7 lab=VPH}
C {devices/iopin.sym} -450 200 0 1 {name=p8 lab=VNH}

T {Input arm} -100 -640 0 0 0.25 0.25 {}
N -450 -460 0 -460 {lab=IN}
N 0 -460 0 -430 {lab=IN}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RIN1 w=2e-6 l=38.3e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {5k half, W = 2 um for matching and 1/f} 180 -425 0 0 0.2 0.2 {}
N 0 -370 0 -330 {lab=NIN1}
C {devices/lab_wire.sym} 0 -350 0 0 {name=l1 lab=NIN1}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RIN2 w=2e-6 l=38.3e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {5k half, W = 2 um for matching and 1/f} 180 -325 0 0 0.2 0.2 {}
N 0 -270 0 -180 {lab=NIN}
C {devices/lab_wire.sym} 0 -230 0 0 {name=l2 lab=NIN}
N 0 -180 0 -150 {lab=NIN}
N 0 -180 260 -180 {lab=NIN}
N 260 -180 260 -150 {lab=NIN}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -120 0 0 {name=MIN_N l=0.45u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
T {120 um, with MIN_P near 35 ohm at SUM = 0} -320 -200 0 0 0.2 0.2 {}
N -40 -120 -80 -120 {lab=MUTE_B}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l3 lab=MUTE_B}
N 0 -120 50 -120 {lab=VNH}
C {devices/lab_pin.sym} 50 -120 0 1 {name=l4 lab=VNH}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -120 0 1 {name=MIN_P l=0.45u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
T {240 um, twice the nMOS for equal drive} 300 -200 0 0 0.2 0.2 {}
N 300 -120 340 -120 {lab=MUTE}
C {devices/lab_pin.sym} 340 -120 0 1 {name=l5 lab=MUTE}
N 260 -120 200 -120 {lab=VPH}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l6 lab=VPH}
N 0 -90 0 -60 {lab=SUM}
N 260 -90 260 -60 {lab=SUM}
N 0 -60 130 -60 {lab=SUM}
N 130 -60 260 -60 {lab=SUM}
N 130 -60 130 0 {lab=SUM}

T {Mute arm} 800 -640 0 0 0.25 0.25 {}
N -450 -540 900 -540 {lab=AGND}
N 900 -540 900 -430 {lab=AGND}
C {sg13g2_pr/rppd.sym} 900 -400 0 0 {name=RSH1 w=2e-6 l=38.3e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {5k half, W = 2 um for matching and 1/f} 1080 -425 0 0 0.2 0.2 {}
N 900 -370 900 -330 {lab=NSH1}
C {devices/lab_wire.sym} 900 -350 0 0 {name=l7 lab=NSH1}
C {sg13g2_pr/rppd.sym} 900 -300 0 0 {name=RSH2 w=2e-6 l=38.3e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {5k half, W = 2 um for matching and 1/f} 1080 -325 0 0 0.2 0.2 {}
N 900 -270 900 -180 {lab=NSH}
C {devices/lab_wire.sym} 900 -230 0 0 {name=l8 lab=NSH}
N 900 -180 900 -150 {lab=NSH}
N 900 -180 1160 -180 {lab=NSH}
N 1160 -180 1160 -150 {lab=NSH}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -120 0 0 {name=MSH_N l=0.45u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of MIN_N, on while muted} 640 -200 0 0 0.2 0.2 {}
N 860 -120 820 -120 {lab=MUTE}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l9 lab=MUTE}
N 900 -120 950 -120 {lab=VNH}
C {devices/lab_pin.sym} 950 -120 0 1 {name=l10 lab=VNH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -120 0 1 {name=MSH_P l=0.45u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy of MIN_P, on while muted} 1200 -200 0 0 0.2 0.2 {}
N 1200 -120 1240 -120 {lab=MUTE_B}
C {devices/lab_pin.sym} 1240 -120 0 1 {name=l11 lab=MUTE_B}
N 1160 -120 1100 -120 {lab=VPH}
C {devices/lab_pin.sym} 1100 -120 0 0 {name=l12 lab=VPH}
N 900 -90 900 -60 {lab=SUM}
N 1160 -90 1160 -60 {lab=SUM}
N 900 -60 1030 -60 {lab=SUM}
N 1030 -60 1160 -60 {lab=SUM}
N 1030 -60 1030 0 {lab=SUM}

T {Feedback arm} 1700 -640 0 0 0.25 0.25 {}
T {Gates are tied on, so Rf sees the same switch as Rin
and the gain stays -1} 1700 -600 0 0 0.2 0.2 {}
N 2250 -460 1800 -460 {lab=OUT}
N 1800 -460 1800 -430 {lab=OUT}
C {sg13g2_pr/rppd.sym} 1800 -400 0 0 {name=RF1 w=2e-6 l=38.3e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {5k half, W = 2 um for matching and 1/f} 1980 -425 0 0 0.2 0.2 {}
N 1800 -370 1800 -330 {lab=NF1}
C {devices/lab_wire.sym} 1800 -350 0 0 {name=l13 lab=NF1}
C {sg13g2_pr/rppd.sym} 1800 -300 0 0 {name=RF2 w=2e-6 l=38.3e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {5k half, W = 2 um for matching and 1/f} 1980 -325 0 0 0.2 0.2 {}
N 1800 -270 1800 -180 {lab=NF}
C {devices/lab_wire.sym} 1800 -230 0 0 {name=l14 lab=NF}
N 1800 -180 1800 -150 {lab=NF}
N 1800 -180 2060 -180 {lab=NF}
N 2060 -180 2060 -150 {lab=NF}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -120 0 0 {name=MF_N l=0.45u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of MIN_N, tied on} 1540 -200 0 0 0.2 0.2 {}
N 1760 -120 1720 -120 {lab=VPH}
C {devices/lab_pin.sym} 1720 -120 0 0 {name=l15 lab=VPH}
N 1800 -120 1850 -120 {lab=VNH}
C {devices/lab_pin.sym} 1850 -120 0 1 {name=l16 lab=VNH}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -120 0 1 {name=MF_P l=0.45u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy of MIN_P, tied on} 2100 -200 0 0 0.2 0.2 {}
N 2100 -120 2140 -120 {lab=VNH}
C {devices/lab_pin.sym} 2140 -120 0 1 {name=l17 lab=VNH}
N 2060 -120 2000 -120 {lab=VPH}
C {devices/lab_pin.sym} 2000 -120 0 0 {name=l18 lab=VPH}
N 1800 -90 1800 -60 {lab=SUM}
N 2060 -90 2060 -60 {lab=SUM}
N 1800 -60 1930 -60 {lab=SUM}
N 1930 -60 2060 -60 {lab=SUM}
N 1930 -60 1930 0 {lab=SUM}

N 130 0 1030 0 {lab=SUM}
N 1030 0 1930 0 {lab=SUM}
N 1930 0 2250 0 {lab=SUM}
T {Switches W = 120/240 um: at 40/80 um the on-resistance moved 130 to 143 ohm
with the signal at ss_cold, a second harmonic near -78 dB at 10 mW} 130 40 0 0 0.2 0.2 {}
