v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {replica bit-line load and trim: a fixed load, and binary-weighted loads switched onto RBL by TRIM[2:0]} -60 -680 0 0 0.4 0.4 {}
T {Transmission gates pass RBL from VDD down to the trip level: a PMOS alone cuts off near the trip, an NMOS near VDD} -60 -640 0 0 0.25 0.25 {}
T {switch widths scale with their load, so each unit sees the same RC} -60 -610 0 0 0.25 0.25 {}
T {fixed load: sets code 0, about 7.6 fF, beside the 19 fF of the extracted RBL} 1300 315 0 0 0.2 0.2 {}
T {one unit: the smallest MIM, about 2.1 fF} 400 290 0 0 0.2 0.2 {}
T {two units} 840 290 0 0 0.2 0.2 {}
T {four units} 1280 290 0 0 0.2 0.2 {}
T {switch enables: unit inverters} -60 -520 0 0 0.2 0.2 {}
N 220 -460 220 -370 {}
N 220 -370 220 -340 {}
N 220 -200 220 -170 {}
N 220 -170 220 260 {}
N 180 -340 180 -200 {}
N 220 -310 220 -230 {}
N 220 -270 300 -270 {}
N 300 -270 300 60 {}
N 340 30 540 30 {}
N 440 30 440 -40 {}
N 340 90 540 90 {}
N 440 90 440 140 {}
N 440 200 440 260 {}
N 660 -460 660 -370 {}
N 660 -370 660 -340 {}
N 660 -200 660 -170 {}
N 660 -170 660 260 {}
N 620 -340 620 -200 {}
N 660 -310 660 -230 {}
N 660 -270 740 -270 {}
N 740 -270 740 60 {}
N 780 30 980 30 {}
N 880 30 880 -40 {}
N 780 90 980 90 {}
N 880 90 880 140 {}
N 880 200 880 260 {}
N 1100 -460 1100 -370 {}
N 1100 -370 1100 -340 {}
N 1100 -200 1100 -170 {}
N 1100 -170 1100 260 {}
N 1060 -340 1060 -200 {}
N 1100 -310 1100 -230 {}
N 1100 -270 1180 -270 {}
N 1180 -270 1180 60 {}
N 1220 30 1420 30 {}
N 1320 30 1320 -40 {}
N 1220 90 1420 90 {}
N 1320 90 1320 140 {}
N 1320 200 1320 260 {}
N 440 -40 1700 -40 {}
N 1640 -40 1640 70 {}
N 1640 130 1640 260 {}
N -60 -460 1700 -460 {}
N -60 260 1700 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 60 0 0 {name=MS0 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 60 0 1 {name=MN0S w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 440 170 0 0 {name=C0 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 60 0 0 {name=MS1 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 1 {name=MN1S w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 880 170 0 0 {name=C1 model=cap_cmim w=1.14e-6 l=2.28e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 60 0 0 {name=MS2 w=2.4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 60 0 1 {name=MN2S w=1.2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1320 170 0 0 {name=C2 model=cap_cmim w=2.28e-6 l=2.28e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1640 100 0 0 {name=CBASE model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -340 0 0 {name=MP0 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MN0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -340 0 0 {name=MP1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -200 0 0 {name=MN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -340 0 0 {name=MP2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -200 0 0 {name=MN2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 180 -270 0 0 {name=l1 lab=TRIM0}
C {lab_wire.sym} 300 -100 0 0 {name=l2 lab=TRIMB0}
C {lab_wire.sym} 340 60 0 1 {name=l3 lab=VDD}
C {lab_wire.sym} 540 60 0 0 {name=l4 lab=VSS}
C {lab_wire.sym} 580 60 0 1 {name=l5 lab=TRIM0}
C {lab_wire.sym} 500 90 0 0 {name=l6 lab=load0}
C {lab_wire.sym} 620 -270 0 0 {name=l7 lab=TRIM1}
C {lab_wire.sym} 740 -100 0 0 {name=l8 lab=TRIMB1}
C {lab_wire.sym} 780 60 0 1 {name=l9 lab=VDD}
C {lab_wire.sym} 980 60 0 0 {name=l10 lab=VSS}
C {lab_wire.sym} 1020 60 0 1 {name=l11 lab=TRIM1}
C {lab_wire.sym} 940 90 0 0 {name=l12 lab=load1}
C {lab_wire.sym} 1060 -270 0 0 {name=l13 lab=TRIM2}
C {lab_wire.sym} 1180 -100 0 0 {name=l14 lab=TRIMB2}
C {lab_wire.sym} 1220 60 0 1 {name=l15 lab=VDD}
C {lab_wire.sym} 1420 60 0 0 {name=l16 lab=VSS}
C {lab_wire.sym} 1460 60 0 1 {name=l17 lab=TRIM2}
C {lab_wire.sym} 1380 90 0 0 {name=l18 lab=load2}
C {iopin.sym} 1700 -40 0 0 {name=p1 lab=RBL}
C {ipin.sym} -60 -300 0 0 {name=p2 lab=TRIM0}
C {ipin.sym} -60 -260 0 0 {name=p3 lab=TRIM1}
C {ipin.sym} -60 -220 0 0 {name=p4 lab=TRIM2}
C {iopin.sym} -60 -460 0 1 {name=p5 lab=VDD}
C {iopin.sym} -60 260 0 1 {name=p6 lab=VSS}
