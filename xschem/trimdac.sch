v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
trimdac.sch : 6-bit offset-binary trim DAC
============================================================} -600 -1320 0 0 0.3 0.3 {}
T {The reference stacks keep m copies, because one draw
there scales every bit alike (an LSB error that lsb_mv
shows) or moves the fixed source against all bits at
once (an offset that the search removes), never the
step between two codes. Every weight and the fixed
source is one instance a stack level with one finger a
unit. The kit scales the threshold and mobility sigmas
by 1/sqrt(W L) over the whole width, which is the spread
of n independent units, and its 3 nm width draw is
negligible on n fingers. It is never built from m copies,
which would share one width draw among the units.} -560 -900 0 0 0.2 0.2 {}
C {devices/iopin.sym} 4900 240 0 0 {name=p1 lab=SUM}
C {devices/ipin.sym} -600 -700 0 0 {name=p2 lab=D5}
C {devices/ipin.sym} -600 -660 0 0 {name=p3 lab=D4}
C {devices/ipin.sym} -600 -620 0 0 {name=p4 lab=D3}
C {devices/ipin.sym} -600 -580 0 0 {name=p5 lab=D2}
C {devices/ipin.sym} -600 -540 0 0 {name=p6 lab=D1}
C {devices/ipin.sym} -600 -500 0 0 {name=p7 lab=D0}
C {devices/ipin.sym} -600 -440 0 0 {name=p8 lab=D5B}
C {devices/ipin.sym} -600 -400 0 0 {name=p9 lab=D4B}
C {devices/ipin.sym} -600 -360 0 0 {name=p10 lab=D3B}
C {devices/ipin.sym} -600 -320 0 0 {name=p11 lab=D2B}
C {devices/ipin.sym} -600 -280 0 0 {name=p12 lab=D1B}
C {devices/ipin.sym} -600 -240 0 0 {name=p13 lab=D0B}
C {devices/ipin.sym} -600 -160 0 0 {name=p14 lab=MUTE}
C {devices/ipin.sym} -600 -120 0 0 {name=p15 lab=MUTE_B}
C {devices/ipin.sym} -600 440 0 0 {name=p16 lab=IREF}
C {devices/iopin.sym} -600 -1000 0 1 {name=p17 lab=VPH}
C {devices/iopin.sym} -600 1020 0 1 {name=p18 lab=VNH}
C {devices/iopin.sym} 4900 200 0 0 {name=p19 lab=AGND}

N -600 -1000 1420 -1000 {lab=VPH}
N -600 1020 4420 1020 {lab=VNH}

T {Unit reference, 50 nA a unit} -100 -1100 0 0 0.3 0.3 {}
N -600 440 360 440 {lab=IREF}
N 0 440 0 490 {lab=IREF}
N -40 440 -40 520 {lab=IREF}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 520 0 0 {name=MNR1 l=10u w=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 640 0 0 {name=MNR2 l=10u w=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 760 0 0 {name=MNR3 l=10u w=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 880 0 0 {name=MNR4 l=10u w=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
T {16 units, IREF = 0.8 uA,
one draw sets the LSB,
stack of 4, 40 um2 a unit} 135 540 0 0 0.15 0.15 {}
N -40 520 -40 640 {lab=IREF}
N -40 640 -40 760 {lab=IREF}
N -40 760 -40 880 {lab=IREF}
N 0 550 0 610 {lab=NR1}
C {devices/lab_wire.sym} 0 580 0 0 {name=l1 lab=NR1}
N 0 670 0 730 {lab=NR2}
C {devices/lab_wire.sym} 0 700 0 0 {name=l2 lab=NR2}
N 0 790 0 850 {lab=NR3}
C {devices/lab_wire.sym} 0 820 0 0 {name=l3 lab=NR3}
N 0 910 0 1020 {lab=VNH}
N 0 520 120 520 {lab=VNH}
N 0 640 120 640 {lab=VNH}
N 0 760 120 760 {lab=VNH}
N 0 880 120 880 {lab=VNH}
N 120 520 120 1020 {lab=VNH}

N 360 440 360 520 {lab=IREF}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 520 0 0 {name=MNC1 l=10u w=1u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 640 0 0 {name=MNC2 l=10u w=1u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 760 0 0 {name=MNC3 l=10u w=1u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 880 0 0 {name=MNC4 l=10u w=1u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
T {32 units into PREF,
one draw shifts the offset,
stack of 4, 40 um2 a unit} 535 540 0 0 0.15 0.15 {}
N 360 520 360 640 {lab=IREF}
N 360 640 360 760 {lab=IREF}
N 360 760 360 880 {lab=IREF}
N 400 550 400 610 {lab=NC1}
C {devices/lab_wire.sym} 400 580 0 0 {name=l4 lab=NC1}
N 400 670 400 730 {lab=NC2}
C {devices/lab_wire.sym} 400 700 0 0 {name=l5 lab=NC2}
N 400 790 400 850 {lab=NC3}
C {devices/lab_wire.sym} 400 820 0 0 {name=l6 lab=NC3}
N 400 910 400 1020 {lab=VNH}
N 400 520 520 520 {lab=VNH}
N 400 640 520 640 {lab=VNH}
N 400 760 520 760 {lab=VNH}
N 400 880 520 880 {lab=VNH}
N 520 520 520 1020 {lab=VNH}

N 400 -1000 400 -910 {lab=VPH}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -880 0 0 {name=MPR1 l=10u w=2u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -760 0 0 {name=MPR2 l=10u w=2u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -640 0 0 {name=MPR3 l=10u w=2u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -520 0 0 {name=MPR4 l=10u w=2u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
T {32 units, pMOS reference,
one draw shifts the offset,
stack of 4, 80 um2 a unit} 535 -880 0 0 0.15 0.15 {}
N 360 -880 360 -760 {lab=PREF}
N 360 -760 360 -640 {lab=PREF}
N 360 -640 360 -520 {lab=PREF}
N 360 -520 360 -460 {lab=PREF}
N 360 -460 400 -460 {lab=PREF}
N 400 -850 400 -790 {lab=PR1}
C {devices/lab_wire.sym} 400 -820 0 0 {name=l7 lab=PR1}
N 400 -730 400 -670 {lab=PR2}
C {devices/lab_wire.sym} 400 -700 0 0 {name=l8 lab=PR2}
N 400 -610 400 -550 {lab=PR3}
C {devices/lab_wire.sym} 400 -580 0 0 {name=l9 lab=PR3}
N 400 -490 400 490 {lab=PREF}
C {devices/lab_wire.sym} 400 -200 0 0 {name=l10 lab=PREF}
N 400 -880 520 -880 {lab=VPH}
N 400 -760 520 -760 {lab=VPH}
N 400 -640 520 -640 {lab=VPH}
N 400 -520 520 -520 {lab=VPH}
N 520 -1000 520 -520 {lab=VPH}

T {Fixed source and half unit} 850 -1100 0 0 0.3 0.3 {}
N 900 -1000 900 -910 {lab=VPH}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -880 0 0 {name=MPF_1 l=10u w=64u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -760 0 0 {name=MPF_2 l=10u w=64u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -640 0 0 {name=MPF_3 l=10u w=64u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -520 0 0 {name=MPF_4 l=10u w=64u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fixed source, 32 units
as 32 fingers,
stack of 4, 80 um2 a unit} 1035 -880 0 0 0.15 0.15 {}
N 860 -880 860 -760 {lab=PREF}
N 860 -760 860 -640 {lab=PREF}
N 860 -640 860 -520 {lab=PREF}
N 860 -520 860 -460 {lab=PREF}
C {devices/lab_pin.sym} 860 -460 0 0 {name=l11 lab=PREF}
N 900 -850 900 -790 {lab=PF_1}
C {devices/lab_wire.sym} 900 -820 0 0 {name=l12 lab=PF_1}
N 900 -730 900 -670 {lab=PF_2}
C {devices/lab_wire.sym} 900 -700 0 0 {name=l13 lab=PF_2}
N 900 -610 900 -550 {lab=PF_3}
C {devices/lab_wire.sym} 900 -580 0 0 {name=l14 lab=PF_3}
N 900 -490 900 240 {lab=SUM}
N 900 -880 1020 -880 {lab=VPH}
N 900 -760 1020 -760 {lab=VPH}
N 900 -640 1020 -640 {lab=VPH}
N 900 -520 1020 -520 {lab=VPH}
N 1020 -1000 1020 -520 {lab=VPH}

N 1300 -1000 1300 -910 {lab=VPH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -880 0 0 {name=MPH1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -760 0 0 {name=MPH2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -640 0 0 {name=MPH3 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -520 0 0 {name=MPH4 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -400 0 0 {name=MPH5 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -280 0 0 {name=MPH6 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -160 0 0 {name=MPH7 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -40 0 0 {name=MPH8 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {half unit, double length,
stack of 8, 80 um2 a unit} 1435 -880 0 0 0.15 0.15 {}
N 1260 -880 1260 -760 {lab=PREF}
N 1260 -760 1260 -640 {lab=PREF}
N 1260 -640 1260 -520 {lab=PREF}
N 1260 -520 1260 -400 {lab=PREF}
N 1260 -400 1260 -280 {lab=PREF}
N 1260 -280 1260 -160 {lab=PREF}
N 1260 -160 1260 -40 {lab=PREF}
N 1260 -40 1260 0 {lab=PREF}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l15 lab=PREF}
N 1300 -850 1300 -790 {lab=PH1}
C {devices/lab_wire.sym} 1300 -820 0 0 {name=l16 lab=PH1}
N 1300 -730 1300 -670 {lab=PH2}
C {devices/lab_wire.sym} 1300 -700 0 0 {name=l17 lab=PH2}
N 1300 -610 1300 -550 {lab=PH3}
C {devices/lab_wire.sym} 1300 -580 0 0 {name=l18 lab=PH3}
N 1300 -490 1300 -430 {lab=PH4}
C {devices/lab_wire.sym} 1300 -460 0 0 {name=l19 lab=PH4}
N 1300 -370 1300 -310 {lab=PH5}
C {devices/lab_wire.sym} 1300 -340 0 0 {name=l20 lab=PH5}
N 1300 -250 1300 -190 {lab=PH6}
C {devices/lab_wire.sym} 1300 -220 0 0 {name=l21 lab=PH6}
N 1300 -130 1300 -70 {lab=PH7}
C {devices/lab_wire.sym} 1300 -100 0 0 {name=l22 lab=PH7}
N 1300 -880 1420 -880 {lab=VPH}
N 1300 -760 1420 -760 {lab=VPH}
N 1300 -640 1420 -640 {lab=VPH}
N 1300 -520 1420 -520 {lab=VPH}
N 1300 -400 1420 -400 {lab=VPH}
N 1300 -280 1420 -280 {lab=VPH}
N 1300 -160 1420 -160 {lab=VPH}
N 1300 -40 1420 -40 {lab=VPH}
N 1420 -1000 1420 -40 {lab=VPH}
N 1300 -10 1300 40 {lab=HU}
N 1200 40 1400 40 {lab=HU}
C {devices/lab_wire.sym} 1360 40 0 0 {name=l23 lab=HU}
N 1200 40 1200 90 {lab=HU}
N 1400 40 1400 90 {lab=HU}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 120 0 0 {name=MHS l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {switch} 1070 135 0 0 0.15 0.15 {}
N 1160 120 1120 120 {lab=MUTE_B}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l24 lab=MUTE_B}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 120 0 1 {name=MHA l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {switch} 1450 135 0 0 0.15 0.15 {}
N 1440 120 1480 120 {lab=MUTE}
C {devices/lab_pin.sym} 1480 120 0 1 {name=l25 lab=MUTE}
N 1200 120 1400 120 {lab=VPH}
C {devices/lab_pin.sym} 1300 120 0 0 {name=l26 lab=VPH}
N 1200 150 1200 240 {lab=SUM}
N 1400 150 1400 200 {lab=AGND}

N 1400 200 4900 200 {lab=AGND}
N 900 240 4900 240 {lab=SUM}

T {Binary sinks} 1700 60 0 0 0.3 0.3 {}
T {switches} 1840 265 0 0 0.15 0.15 {}
N 1800 310 1800 240 {lab=SUM}
N 2000 310 2000 200 {lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 340 0 0 {name=MS5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1760 340 1720 340 {lab=D5}
C {devices/lab_pin.sym} 1720 340 0 0 {name=l27 lab=D5}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 340 0 1 {name=MA5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2040 340 2080 340 {lab=D5B}
C {devices/lab_pin.sym} 2080 340 0 1 {name=l28 lab=D5B}
N 1800 340 2000 340 {lab=VNH}
C {devices/lab_pin.sym} 1900 340 0 0 {name=l29 lab=VNH}
N 1800 370 1800 400 {lab=C5}
N 2000 370 2000 400 {lab=C5}
N 1800 400 2000 400 {lab=C5}
N 1900 400 1900 490 {lab=C5}
C {devices/lab_wire.sym} 1900 450 0 0 {name=l30 lab=C5}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 520 0 0 {name=MB5_1 l=10u w=32u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 640 0 0 {name=MB5_2 l=10u w=32u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 760 0 0 {name=MB5_3 l=10u w=32u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 880 0 0 {name=MB5_4 l=10u w=32u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bit 5, 32 units as fingers,
stack of 4, 40 um2 a unit} 2035 540 0 0 0.15 0.15 {}
N 1860 520 1860 470 {lab=IREF}
C {devices/lab_pin.sym} 1860 470 0 0 {name=l31 lab=IREF}
N 1860 520 1860 640 {lab=IREF}
N 1860 640 1860 760 {lab=IREF}
N 1860 760 1860 880 {lab=IREF}
N 1900 550 1900 610 {lab=B5_1}
C {devices/lab_wire.sym} 1900 580 0 0 {name=l32 lab=B5_1}
N 1900 670 1900 730 {lab=B5_2}
C {devices/lab_wire.sym} 1900 700 0 0 {name=l33 lab=B5_2}
N 1900 790 1900 850 {lab=B5_3}
C {devices/lab_wire.sym} 1900 820 0 0 {name=l34 lab=B5_3}
N 1900 910 1900 1020 {lab=VNH}
N 1900 520 2020 520 {lab=VNH}
N 1900 640 2020 640 {lab=VNH}
N 1900 760 2020 760 {lab=VNH}
N 1900 880 2020 880 {lab=VNH}
N 2020 520 2020 1020 {lab=VNH}

T {switches} 2320 265 0 0 0.15 0.15 {}
N 2280 310 2280 240 {lab=SUM}
N 2480 310 2480 200 {lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 340 0 0 {name=MS4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2240 340 2200 340 {lab=D4}
C {devices/lab_pin.sym} 2200 340 0 0 {name=l35 lab=D4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 340 0 1 {name=MA4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2520 340 2560 340 {lab=D4B}
C {devices/lab_pin.sym} 2560 340 0 1 {name=l36 lab=D4B}
N 2280 340 2480 340 {lab=VNH}
C {devices/lab_pin.sym} 2380 340 0 0 {name=l37 lab=VNH}
N 2280 370 2280 400 {lab=C4}
N 2480 370 2480 400 {lab=C4}
N 2280 400 2480 400 {lab=C4}
N 2380 400 2380 490 {lab=C4}
C {devices/lab_wire.sym} 2380 450 0 0 {name=l38 lab=C4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 520 0 0 {name=MB4_1 l=10u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 640 0 0 {name=MB4_2 l=10u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 760 0 0 {name=MB4_3 l=10u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 880 0 0 {name=MB4_4 l=10u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bit 4, 16 units as fingers,
stack of 4, 40 um2 a unit} 2515 540 0 0 0.15 0.15 {}
N 2340 520 2340 470 {lab=IREF}
C {devices/lab_pin.sym} 2340 470 0 0 {name=l39 lab=IREF}
N 2340 520 2340 640 {lab=IREF}
N 2340 640 2340 760 {lab=IREF}
N 2340 760 2340 880 {lab=IREF}
N 2380 550 2380 610 {lab=B4_1}
C {devices/lab_wire.sym} 2380 580 0 0 {name=l40 lab=B4_1}
N 2380 670 2380 730 {lab=B4_2}
C {devices/lab_wire.sym} 2380 700 0 0 {name=l41 lab=B4_2}
N 2380 790 2380 850 {lab=B4_3}
C {devices/lab_wire.sym} 2380 820 0 0 {name=l42 lab=B4_3}
N 2380 910 2380 1020 {lab=VNH}
N 2380 520 2500 520 {lab=VNH}
N 2380 640 2500 640 {lab=VNH}
N 2380 760 2500 760 {lab=VNH}
N 2380 880 2500 880 {lab=VNH}
N 2500 520 2500 1020 {lab=VNH}

T {switches} 2800 265 0 0 0.15 0.15 {}
N 2760 310 2760 240 {lab=SUM}
N 2960 310 2960 200 {lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 340 0 0 {name=MS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2720 340 2680 340 {lab=D3}
C {devices/lab_pin.sym} 2680 340 0 0 {name=l43 lab=D3}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 340 0 1 {name=MA3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3000 340 3040 340 {lab=D3B}
C {devices/lab_pin.sym} 3040 340 0 1 {name=l44 lab=D3B}
N 2760 340 2960 340 {lab=VNH}
C {devices/lab_pin.sym} 2860 340 0 0 {name=l45 lab=VNH}
N 2760 370 2760 400 {lab=C3}
N 2960 370 2960 400 {lab=C3}
N 2760 400 2960 400 {lab=C3}
N 2860 400 2860 490 {lab=C3}
C {devices/lab_wire.sym} 2860 450 0 0 {name=l46 lab=C3}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 520 0 0 {name=MB3_1 l=10u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 640 0 0 {name=MB3_2 l=10u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 760 0 0 {name=MB3_3 l=10u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 880 0 0 {name=MB3_4 l=10u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bit 3, 8 units as fingers,
stack of 4, 40 um2 a unit} 2995 540 0 0 0.15 0.15 {}
N 2820 520 2820 470 {lab=IREF}
C {devices/lab_pin.sym} 2820 470 0 0 {name=l47 lab=IREF}
N 2820 520 2820 640 {lab=IREF}
N 2820 640 2820 760 {lab=IREF}
N 2820 760 2820 880 {lab=IREF}
N 2860 550 2860 610 {lab=B3_1}
C {devices/lab_wire.sym} 2860 580 0 0 {name=l48 lab=B3_1}
N 2860 670 2860 730 {lab=B3_2}
C {devices/lab_wire.sym} 2860 700 0 0 {name=l49 lab=B3_2}
N 2860 790 2860 850 {lab=B3_3}
C {devices/lab_wire.sym} 2860 820 0 0 {name=l50 lab=B3_3}
N 2860 910 2860 1020 {lab=VNH}
N 2860 520 2980 520 {lab=VNH}
N 2860 640 2980 640 {lab=VNH}
N 2860 760 2980 760 {lab=VNH}
N 2860 880 2980 880 {lab=VNH}
N 2980 520 2980 1020 {lab=VNH}

T {switches} 3280 265 0 0 0.15 0.15 {}
N 3240 310 3240 240 {lab=SUM}
N 3440 310 3440 200 {lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 340 0 0 {name=MS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3200 340 3160 340 {lab=D2}
C {devices/lab_pin.sym} 3160 340 0 0 {name=l51 lab=D2}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 340 0 1 {name=MA2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3480 340 3520 340 {lab=D2B}
C {devices/lab_pin.sym} 3520 340 0 1 {name=l52 lab=D2B}
N 3240 340 3440 340 {lab=VNH}
C {devices/lab_pin.sym} 3340 340 0 0 {name=l53 lab=VNH}
N 3240 370 3240 400 {lab=C2}
N 3440 370 3440 400 {lab=C2}
N 3240 400 3440 400 {lab=C2}
N 3340 400 3340 490 {lab=C2}
C {devices/lab_wire.sym} 3340 450 0 0 {name=l54 lab=C2}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 520 0 0 {name=MB2_1 l=10u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 640 0 0 {name=MB2_2 l=10u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 760 0 0 {name=MB2_3 l=10u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 880 0 0 {name=MB2_4 l=10u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bit 2, 4 units as fingers,
stack of 4, 40 um2 a unit} 3475 540 0 0 0.15 0.15 {}
N 3300 520 3300 470 {lab=IREF}
C {devices/lab_pin.sym} 3300 470 0 0 {name=l55 lab=IREF}
N 3300 520 3300 640 {lab=IREF}
N 3300 640 3300 760 {lab=IREF}
N 3300 760 3300 880 {lab=IREF}
N 3340 550 3340 610 {lab=B2_1}
C {devices/lab_wire.sym} 3340 580 0 0 {name=l56 lab=B2_1}
N 3340 670 3340 730 {lab=B2_2}
C {devices/lab_wire.sym} 3340 700 0 0 {name=l57 lab=B2_2}
N 3340 790 3340 850 {lab=B2_3}
C {devices/lab_wire.sym} 3340 820 0 0 {name=l58 lab=B2_3}
N 3340 910 3340 1020 {lab=VNH}
N 3340 520 3460 520 {lab=VNH}
N 3340 640 3460 640 {lab=VNH}
N 3340 760 3460 760 {lab=VNH}
N 3340 880 3460 880 {lab=VNH}
N 3460 520 3460 1020 {lab=VNH}

T {switches} 3760 265 0 0 0.15 0.15 {}
N 3720 310 3720 240 {lab=SUM}
N 3920 310 3920 200 {lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 340 0 0 {name=MS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3680 340 3640 340 {lab=D1}
C {devices/lab_pin.sym} 3640 340 0 0 {name=l59 lab=D1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3940 340 0 1 {name=MA1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3960 340 4000 340 {lab=D1B}
C {devices/lab_pin.sym} 4000 340 0 1 {name=l60 lab=D1B}
N 3720 340 3920 340 {lab=VNH}
C {devices/lab_pin.sym} 3820 340 0 0 {name=l61 lab=VNH}
N 3720 370 3720 400 {lab=C1}
N 3920 370 3920 400 {lab=C1}
N 3720 400 3920 400 {lab=C1}
N 3820 400 3820 490 {lab=C1}
C {devices/lab_wire.sym} 3820 450 0 0 {name=l62 lab=C1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 520 0 0 {name=MB1_1 l=10u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 640 0 0 {name=MB1_2 l=10u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 760 0 0 {name=MB1_3 l=10u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 880 0 0 {name=MB1_4 l=10u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bit 1, 2 units as fingers,
stack of 4, 40 um2 a unit} 3955 540 0 0 0.15 0.15 {}
N 3780 520 3780 470 {lab=IREF}
C {devices/lab_pin.sym} 3780 470 0 0 {name=l63 lab=IREF}
N 3780 520 3780 640 {lab=IREF}
N 3780 640 3780 760 {lab=IREF}
N 3780 760 3780 880 {lab=IREF}
N 3820 550 3820 610 {lab=B1_1}
C {devices/lab_wire.sym} 3820 580 0 0 {name=l64 lab=B1_1}
N 3820 670 3820 730 {lab=B1_2}
C {devices/lab_wire.sym} 3820 700 0 0 {name=l65 lab=B1_2}
N 3820 790 3820 850 {lab=B1_3}
C {devices/lab_wire.sym} 3820 820 0 0 {name=l66 lab=B1_3}
N 3820 910 3820 1020 {lab=VNH}
N 3820 520 3940 520 {lab=VNH}
N 3820 640 3940 640 {lab=VNH}
N 3820 760 3940 760 {lab=VNH}
N 3820 880 3940 880 {lab=VNH}
N 3940 520 3940 1020 {lab=VNH}

T {switches} 4240 265 0 0 0.15 0.15 {}
N 4200 310 4200 240 {lab=SUM}
N 4400 310 4400 200 {lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 4180 340 0 0 {name=MS0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4160 340 4120 340 {lab=D0}
C {devices/lab_pin.sym} 4120 340 0 0 {name=l67 lab=D0}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 340 0 1 {name=MA0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4440 340 4480 340 {lab=D0B}
C {devices/lab_pin.sym} 4480 340 0 1 {name=l68 lab=D0B}
N 4200 340 4400 340 {lab=VNH}
C {devices/lab_pin.sym} 4300 340 0 0 {name=l69 lab=VNH}
N 4200 370 4200 400 {lab=C0}
N 4400 370 4400 400 {lab=C0}
N 4200 400 4400 400 {lab=C0}
N 4300 400 4300 490 {lab=C0}
C {devices/lab_wire.sym} 4300 450 0 0 {name=l70 lab=C0}
C {sg13g2_pr/sg13_hv_nmos.sym} 4280 520 0 0 {name=MB0U0_1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4280 640 0 0 {name=MB0U0_2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4280 760 0 0 {name=MB0U0_3 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4280 880 0 0 {name=MB0U0_4 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bit 0, 1 unit,
stack of 4, 40 um2 a unit} 4435 540 0 0 0.15 0.15 {}
N 4260 520 4260 470 {lab=IREF}
C {devices/lab_pin.sym} 4260 470 0 0 {name=l71 lab=IREF}
N 4260 520 4260 640 {lab=IREF}
N 4260 640 4260 760 {lab=IREF}
N 4260 760 4260 880 {lab=IREF}
N 4300 550 4300 610 {lab=B0U0_1}
C {devices/lab_wire.sym} 4300 580 0 0 {name=l72 lab=B0U0_1}
N 4300 670 4300 730 {lab=B0U0_2}
C {devices/lab_wire.sym} 4300 700 0 0 {name=l73 lab=B0U0_2}
N 4300 790 4300 850 {lab=B0U0_3}
C {devices/lab_wire.sym} 4300 820 0 0 {name=l74 lab=B0U0_3}
N 4300 910 4300 1020 {lab=VNH}
N 4300 520 4420 520 {lab=VNH}
N 4300 640 4420 640 {lab=VNH}
N 4300 760 4420 760 {lab=VNH}
N 4300 880 4420 880 {lab=VNH}
N 4420 520 4420 1020 {lab=VNH}
