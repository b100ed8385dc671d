v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fbnet.sch : gain resistors and mute isolation} -400 -520 0 0 0.3 0.3 {}
T {Gain -1 from equal 10k rppd arms, two 5k units each, interleaved in layout} -400 -480 0 0 0.2 0.2 {}
T {MUTE high cuts Rin at SUM and ties SUM to AGND through a matched 10k,
so a tone on IN never reaches the load while the offset is trimmed} -400 -455 0 0 0.2 0.2 {}
T {Input arm} -400 -380 0 0 0.25 0.25 {}
T {Feedback arm} -60 -380 0 0 0.25 0.25 {}
T {Mute arm} 280 -380 0 0 0.25 0.25 {}
T {W = 2 um, matching and 1/f; 38.3 um long gives 5k} -400 -350 0 0 0.2 0.2 {}
T {gates are tied on, so Rf sees the
same switch as Rin and the gain stays -1} -60 -350 0 0 0.2 0.2 {}
T {switches: W = 40/80 um, near 100 ohm at SUM = 0,
a few mV across them at full current} -400 80 0 0 0.2 0.2 {}
C {devices/iopin.sym} -560 -300 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -560 -270 0 0 {name=p2 lab=SUM}
C {devices/iopin.sym} -560 -240 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -560 -210 0 0 {name=p4 lab=AGND}
C {devices/ipin.sym} -560 -180 0 0 {name=p5 lab=MUTE}
C {devices/ipin.sym} -560 -150 0 0 {name=p6 lab=MUTE_B}
C {devices/iopin.sym} -560 -120 0 0 {name=p7 lab=VPH}
C {devices/iopin.sym} -560 -90 0 0 {name=p8 lab=VNH}
C {sg13g2_pr/rppd.sym} -360 -280 0 0 {name=RIN1 w=2e-6 l=38.3e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {5k half, W = 2 um for matching and 1/f} -320 -270 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -360 -310 0 0 {name=p9 lab=IN}
C {devices/lab_pin.sym} -360 -250 0 0 {name=p10 lab=NIN1}
C {sg13g2_pr/rppd.sym} -360 -180 0 0 {name=RIN2 w=2e-6 l=38.3e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {5k half, W = 2 um for matching and 1/f} -320 -170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -360 -210 0 0 {name=p11 lab=NIN1}
C {devices/lab_pin.sym} -360 -150 0 0 {name=p12 lab=NIN}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 -60 0 0 {name=MIN_N l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {40 um, with MIN_P near 100 ohm at SUM = 0} -320 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 -60 0 0 {name=p13 lab=MUTE_B}
C {devices/lab_pin.sym} -340 -90 0 1 {name=p14 lab=NIN}
C {devices/lab_pin.sym} -340 -30 0 1 {name=p15 lab=SUM}
C {devices/lab_pin.sym} -340 -60 0 1 {name=p16 lab=VNH}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 40 0 0 {name=MIN_P l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {80 um, twice the nMOS for equal drive} -320 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 40 0 0 {name=p17 lab=MUTE}
C {devices/lab_pin.sym} -340 10 0 1 {name=p18 lab=NIN}
C {devices/lab_pin.sym} -340 70 0 1 {name=p19 lab=SUM}
C {devices/lab_pin.sym} -340 40 0 1 {name=p20 lab=VPH}
C {sg13g2_pr/rppd.sym} -20 -280 0 0 {name=RF1 w=2e-6 l=38.3e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {5k half, W = 2 um for matching and 1/f} 20 -270 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 -310 0 0 {name=p21 lab=OUT}
C {devices/lab_pin.sym} -20 -250 0 0 {name=p22 lab=NF1}
C {sg13g2_pr/rppd.sym} -20 -180 0 0 {name=RF2 w=2e-6 l=38.3e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {5k half, W = 2 um for matching and 1/f} 20 -170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 -210 0 0 {name=p23 lab=NF1}
C {devices/lab_pin.sym} -20 -150 0 0 {name=p24 lab=NF}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -60 0 0 {name=MF_N l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of MIN_N, tied on} 20 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -40 -60 0 0 {name=p25 lab=VPH}
C {devices/lab_pin.sym} 0 -90 0 1 {name=p26 lab=NF}
C {devices/lab_pin.sym} 0 -30 0 1 {name=p27 lab=SUM}
C {devices/lab_pin.sym} 0 -60 0 1 {name=p28 lab=VNH}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 40 0 0 {name=MF_P l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy of MIN_P, tied on} 20 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -40 40 0 0 {name=p29 lab=VNH}
C {devices/lab_pin.sym} 0 10 0 1 {name=p30 lab=NF}
C {devices/lab_pin.sym} 0 70 0 1 {name=p31 lab=SUM}
C {devices/lab_pin.sym} 0 40 0 1 {name=p32 lab=VPH}
C {sg13g2_pr/rppd.sym} 320 -280 0 0 {name=RSH1 w=2e-6 l=38.3e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {5k half, W = 2 um for matching and 1/f} 360 -270 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 -310 0 0 {name=p33 lab=AGND}
C {devices/lab_pin.sym} 320 -250 0 0 {name=p34 lab=NSH1}
C {sg13g2_pr/rppd.sym} 320 -180 0 0 {name=RSH2 w=2e-6 l=38.3e-6 model=rppd body=VNH spiceprefix=X b=0 m=1}
T {5k half, W = 2 um for matching and 1/f} 360 -170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 -210 0 0 {name=p35 lab=NSH1}
C {devices/lab_pin.sym} 320 -150 0 0 {name=p36 lab=NSH}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -60 0 0 {name=MSH_N l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of MIN_N, on while muted} 360 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 300 -60 0 0 {name=p37 lab=MUTE}
C {devices/lab_pin.sym} 340 -90 0 1 {name=p38 lab=NSH}
C {devices/lab_pin.sym} 340 -30 0 1 {name=p39 lab=SUM}
C {devices/lab_pin.sym} 340 -60 0 1 {name=p40 lab=VNH}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 40 0 0 {name=MSH_P l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy of MIN_P, on while muted} 360 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 300 40 0 0 {name=p41 lab=MUTE_B}
C {devices/lab_pin.sym} 340 10 0 1 {name=p42 lab=NSH}
C {devices/lab_pin.sym} 340 70 0 1 {name=p43 lab=SUM}
C {devices/lab_pin.sym} 340 40 0 1 {name=p44 lab=VPH}
