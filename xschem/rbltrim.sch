v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {replica bit-line load and trim: a fixed load, and binary-weighted loads switched onto RBL by TRIM[2:0]} 0 -560 0 0 0.4 0.4 {}
T {Transmission gates pass RBL from VDD down to the trip level: a PMOS alone cuts off near the trip, an NMOS near VDD} 0 -520 0 0 0.25 0.25 {}
T {switch widths scale with their load, so each unit sees the same RC} 0 -490 0 0 0.25 0.25 {}
T {fixed load: sets code 0, about 28 fF, which puts code 0 near 200 mV at fs on the extracted lines} 1020 -200 0 0 0.2 0.2 {}
T {one unit: the smallest MIM, about 2.1 fF} 170 -200 0 0 0.2 0.2 {}
T {two units} 470 -200 0 0 0.2 0.2 {}
T {four units} 770 -200 0 0 0.2 0.2 {}
T {switch enables: unit inverters} 0 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=MS0 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -400 0 0 {name=l1 lab=TRIMB0}
C {lab_pin.sym} 120 -430 0 1 {name=l2 lab=RBL}
C {lab_pin.sym} 120 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 -370 0 1 {name=l4 lab=load0}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=MN0S w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -300 0 0 {name=l51 lab=TRIM0}
C {lab_pin.sym} 120 -330 0 1 {name=l52 lab=RBL}
C {lab_pin.sym} 120 -300 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 120 -270 0 1 {name=l54 lab=load0}
C {sg13g2_pr/cap_cmim.sym} 120 -170 0 0 {name=C0 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -200 0 1 {name=l5 lab=load0}
C {lab_pin.sym} 120 -140 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MS1 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l7 lab=TRIMB1}
C {lab_pin.sym} 420 -430 0 1 {name=l8 lab=RBL}
C {lab_pin.sym} 420 -400 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 420 -370 0 1 {name=l10 lab=load1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MN1S w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l55 lab=TRIM1}
C {lab_pin.sym} 420 -330 0 1 {name=l56 lab=RBL}
C {lab_pin.sym} 420 -300 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 420 -270 0 1 {name=l58 lab=load1}
C {sg13g2_pr/cap_cmim.sym} 420 -170 0 0 {name=C1 model=cap_cmim w=1.14e-6 l=2.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -200 0 1 {name=l11 lab=load1}
C {lab_pin.sym} 420 -140 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=MS2 w=2.4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -400 0 0 {name=l13 lab=TRIMB2}
C {lab_pin.sym} 720 -430 0 1 {name=l14 lab=RBL}
C {lab_pin.sym} 720 -400 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 720 -370 0 1 {name=l16 lab=load2}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MN2S w=1.2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l59 lab=TRIM2}
C {lab_pin.sym} 720 -330 0 1 {name=l60 lab=RBL}
C {lab_pin.sym} 720 -300 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 720 -270 0 1 {name=l62 lab=load2}
C {sg13g2_pr/cap_cmim.sym} 720 -170 0 0 {name=C2 model=cap_cmim w=2.28e-6 l=2.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -200 0 1 {name=l17 lab=load2}
C {lab_pin.sym} 720 -140 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 -170 0 0 {name=CBASE model=cap_cmim w=4.35e-6 l=4.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -200 0 1 {name=l63 lab=RBL}
C {lab_pin.sym} 1000 -140 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MP0 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MN0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l19 lab=TRIM0}
C {lab_pin.sym} 120 -30 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 120 0 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 120 30 0 1 {name=l22 lab=TRIMB0}
C {lab_pin.sym} 80 100 0 0 {name=l23 lab=TRIM0}
C {lab_pin.sym} 120 70 0 1 {name=l24 lab=TRIMB0}
C {lab_pin.sym} 120 100 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 120 130 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l27 lab=TRIM1}
C {lab_pin.sym} 420 -30 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l30 lab=TRIMB1}
C {lab_pin.sym} 380 100 0 0 {name=l31 lab=TRIM1}
C {lab_pin.sym} 420 70 0 1 {name=l32 lab=TRIMB1}
C {lab_pin.sym} 420 100 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 420 130 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MN2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l35 lab=TRIM2}
C {lab_pin.sym} 720 -30 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 720 0 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 720 30 0 1 {name=l38 lab=TRIMB2}
C {lab_pin.sym} 680 100 0 0 {name=l39 lab=TRIM2}
C {lab_pin.sym} 720 70 0 1 {name=l40 lab=TRIMB2}
C {lab_pin.sym} 720 100 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 720 130 0 1 {name=l42 lab=VSS}
C {iopin.sym} 1300 -300 0 0 {name=p1 lab=RBL}
C {ipin.sym} 1300 -260 0 0 {name=p2 lab=TRIM0}
C {ipin.sym} 1300 -220 0 0 {name=p3 lab=TRIM1}
C {ipin.sym} 1300 -180 0 0 {name=p4 lab=TRIM2}
C {iopin.sym} 1300 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} 1300 -100 0 0 {name=p6 lab=VSS}
