v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {word-line row: NAND3 and driver for WL, and the same for WL2} -200 -420 0 0 0.4 0.4 {}
T {enable's p at 1.6u lifts wl_b soon after WLEN falls} 420 -150 0 0 0.2 0.2 {}
T {three in series at 1.6u: wl_b falls fast into the 3.8 um driver} 160 290 0 0 0.2 0.2 {}
T {A nearest the output, on the enable} 160 310 0 0 0.2 0.2 {}
N 120 -220 120 -130 {}
N 120 -130 120 -100 {}
N 120 -70 120 -40 {}
N 260 -220 260 -130 {}
N 260 -130 260 -100 {}
N 260 -70 260 -40 {}
N 400 -220 400 -130 {}
N 400 -130 400 -100 {}
N 400 -70 400 -40 {}
N 120 -40 400 -40 {}
N 120 -40 120 30 {}
N 120 90 120 130 {}
N 120 190 120 230 {}
N 120 260 120 290 {}
N 120 290 120 360 {}
N 80 -100 80 60 {}
N -200 -20 80 -20 {}
N -200 160 80 160 {}
N -200 260 80 260 {}
N 400 -40 560 -40 {}
T {2.2u: the extracted 22 fF line to 90 % within 250 ps at slow} 760 -200 0 0 0.2 0.2 {}
T {1.6u: the line falls soon after SAE and the idle line stays low} 760 100 0 0 0.2 0.2 {}
N 720 -240 720 -170 {}
N 720 -170 720 -140 {}
N 680 -140 680 60 {}
N 560 -40 680 -40 {}
N 720 -110 720 30 {}
N 720 90 720 160 {}
N 720 -40 1000 -40 {}
N -200 -220 500 -220 {}
N 560 -240 860 -240 {}
N 560 160 860 160 {}
N -200 360 500 360 {}
T {enable's p at 1.6u lifts wl_b soon after WLEN falls} 420 650 0 0 0.2 0.2 {}
T {three in series at 1.6u: wl_b falls fast into the 3.8 um driver} 160 1090 0 0 0.2 0.2 {}
T {A nearest the output, on the enable} 160 1110 0 0 0.2 0.2 {}
N 120 580 120 670 {}
N 120 670 120 700 {}
N 120 730 120 760 {}
N 260 580 260 670 {}
N 260 670 260 700 {}
N 260 730 260 760 {}
N 400 580 400 670 {}
N 400 670 400 700 {}
N 400 730 400 760 {}
N 120 760 400 760 {}
N 120 760 120 830 {}
N 120 890 120 930 {}
N 120 990 120 1030 {}
N 120 1060 120 1090 {}
N 120 1090 120 1160 {}
N 80 700 80 860 {}
N -200 780 80 780 {}
N -200 960 80 960 {}
N -200 1060 80 1060 {}
N 400 760 560 760 {}
T {2.2u: the extracted 22 fF line to 90 % within 250 ps at slow} 760 600 0 0 0.2 0.2 {}
T {1.6u: the line falls soon after SAE and the idle line stays low} 760 900 0 0 0.2 0.2 {}
N 720 560 720 630 {}
N 720 630 720 660 {}
N 680 660 680 860 {}
N 560 760 680 760 {}
N 720 690 720 830 {}
N 720 890 720 960 {}
N 720 760 1000 760 {}
N -200 580 500 580 {}
N 560 560 860 560 {}
N 560 960 860 960 {}
N -200 1160 500 1160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPA w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -100 0 0 {name=MPB w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -100 0 0 {name=MPC w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MNA w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=MNB w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=MNC w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 120 60 0 1 {name=l1 lab=VSS}
C {lab_wire.sym} 120 160 0 1 {name=l2 lab=VSS}
C {lab_wire.sym} 120 110 0 1 {name=l3 lab=n1}
C {lab_wire.sym} 120 210 0 1 {name=l4 lab=n2}
C {lab_wire.sym} 220 -100 0 0 {name=l5 lab=LOW}
C {lab_wire.sym} 360 -100 0 0 {name=l6 lab=HIGH}
C {lab_wire.sym} 480 -40 0 0 {name=l7 lab=wl_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -140 0 0 {name=MPD w=2.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=MND w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 720 60 0 1 {name=l8 lab=VSS}
C {lab_wire.sym} 860 -240 0 0 {name=l9 lab=VDDH}
C {lab_wire.sym} 500 360 0 0 {name=l10 lab=VSS}
C {lab_wire.sym} 860 160 0 0 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 700 0 0 {name=MPA2 w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 700 0 0 {name=MPB2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 700 0 0 {name=MPC2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 860 0 0 {name=MNA2 w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 960 0 0 {name=MNB2 w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1060 0 0 {name=MNC2 w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 120 860 0 1 {name=l12 lab=VSS}
C {lab_wire.sym} 120 960 0 1 {name=l13 lab=VSS}
C {lab_wire.sym} 120 910 0 1 {name=l14 lab=m1}
C {lab_wire.sym} 120 1010 0 1 {name=l15 lab=m2}
C {lab_wire.sym} 220 700 0 0 {name=l16 lab=LOW}
C {lab_wire.sym} 360 700 0 0 {name=l17 lab=HIGH}
C {lab_wire.sym} -120 960 0 0 {name=l18 lab=LOW}
C {lab_wire.sym} -120 1060 0 0 {name=l19 lab=HIGH}
C {lab_wire.sym} 480 760 0 0 {name=l20 lab=wl2_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 660 0 0 {name=MPD2 w=2.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 860 0 0 {name=MND2 w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 720 860 0 1 {name=l21 lab=VSS}
C {lab_wire.sym} 500 580 0 0 {name=l22 lab=VDD}
C {lab_wire.sym} 860 560 0 0 {name=l23 lab=VDDH}
C {lab_wire.sym} 860 960 0 0 {name=l24 lab=VSS}
C {ipin.sym} -200 -20 0 0 {name=pWLEN lab=WLEN}
C {ipin.sym} -200 780 0 0 {name=pWL2EN lab=WL2EN}
C {ipin.sym} -200 160 0 0 {name=pLOW lab=LOW}
C {ipin.sym} -200 260 0 0 {name=pHIGH lab=HIGH}
C {opin.sym} 1000 -40 0 0 {name=pWL lab=WL}
C {opin.sym} 1000 760 0 0 {name=pWL2 lab=WL2}
C {iopin.sym} 560 -240 0 1 {name=pVDDH lab=VDDH}
C {iopin.sym} -200 -220 0 1 {name=pVDD lab=VDD}
C {iopin.sym} -200 1160 0 1 {name=pVSS lab=VSS}
