v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {master-slave flip-flop, rising edge, no local clock inverter} 0 -340 0 0 0.4 0.4 {}
T {input gate: open while CLK is low} 60 -260 0 0 0.2 0.2 {}
T {master inverter drives the slave node through the slave gate} 360 -260 0 0 0.2 0.2 {}
T {master keeper at minimum size, clocked so that it never fights the input gate} 660 -260 0 0 0.2 0.2 {}
T {slave gate: open while CLK is high} 1260 -260 0 0 0.2 0.2 {}
T {Q driver for about 20 fF: three predecoder inputs and wire} 1560 -260 0 0 0.2 0.2 {}
T {QB driver, also the slave keeper, so QB follows Q by one stage} 1860 -230 0 0 0.2 0.2 {}
T {keeper gate at minimum size, to limit the fight when CLK and CLKB overlap} 2160 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MP1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP2 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN2 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MP3 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MN3 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MP4 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MN4 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MP5 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MN5 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MP6 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MN6 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -100 0 0 {name=MP7 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=MN7 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=MP8 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=MN8 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 120 -130 0 1 {name=l2 lab=D}
C {lab_pin.sym} 120 -100 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 -70 0 1 {name=l4 lab=master}
C {lab_pin.sym} 80 100 0 0 {name=l5 lab=CLKB}
C {lab_pin.sym} 120 70 0 1 {name=l6 lab=master}
C {lab_pin.sym} 120 100 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 130 0 1 {name=l8 lab=D}
C {lab_pin.sym} 380 -100 0 0 {name=l9 lab=master}
C {lab_pin.sym} 420 -130 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -100 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -70 0 1 {name=l12 lab=master_b}
C {lab_pin.sym} 380 100 0 0 {name=l13 lab=master}
C {lab_pin.sym} 420 70 0 1 {name=l14 lab=master_b}
C {lab_pin.sym} 420 100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 130 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 680 -100 0 0 {name=l17 lab=master_b}
C {lab_pin.sym} 720 -130 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 720 -100 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 720 -70 0 1 {name=l20 lab=master_keep}
C {lab_pin.sym} 680 100 0 0 {name=l21 lab=master_b}
C {lab_pin.sym} 720 70 0 1 {name=l22 lab=master_keep}
C {lab_pin.sym} 720 100 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 720 130 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 980 -100 0 0 {name=l25 lab=CLKB}
C {lab_pin.sym} 1020 -130 0 1 {name=l26 lab=master_keep}
C {lab_pin.sym} 1020 -100 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1020 -70 0 1 {name=l28 lab=master}
C {lab_pin.sym} 980 100 0 0 {name=l29 lab=CLK}
C {lab_pin.sym} 1020 70 0 1 {name=l30 lab=master}
C {lab_pin.sym} 1020 100 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1020 130 0 1 {name=l32 lab=master_keep}
C {lab_pin.sym} 1280 -100 0 0 {name=l33 lab=CLKB}
C {lab_pin.sym} 1320 -130 0 1 {name=l34 lab=master_b}
C {lab_pin.sym} 1320 -100 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1320 -70 0 1 {name=l36 lab=slave}
C {lab_pin.sym} 1280 100 0 0 {name=l37 lab=CLK}
C {lab_pin.sym} 1320 70 0 1 {name=l38 lab=slave}
C {lab_pin.sym} 1320 100 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1320 130 0 1 {name=l40 lab=master_b}
C {lab_pin.sym} 1580 -100 0 0 {name=l41 lab=slave}
C {lab_pin.sym} 1620 -130 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1620 -100 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1620 -70 0 1 {name=l44 lab=Q}
C {lab_pin.sym} 1580 100 0 0 {name=l45 lab=slave}
C {lab_pin.sym} 1620 70 0 1 {name=l46 lab=Q}
C {lab_pin.sym} 1620 100 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1620 130 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1880 -100 0 0 {name=l49 lab=Q}
C {lab_pin.sym} 1920 -130 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1920 -100 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1920 -70 0 1 {name=l52 lab=QB}
C {lab_pin.sym} 1880 100 0 0 {name=l53 lab=Q}
C {lab_pin.sym} 1920 70 0 1 {name=l54 lab=QB}
C {lab_pin.sym} 1920 100 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1920 130 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 2180 -100 0 0 {name=l57 lab=CLK}
C {lab_pin.sym} 2220 -130 0 1 {name=l58 lab=QB}
C {lab_pin.sym} 2220 -100 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 2220 -70 0 1 {name=l60 lab=slave}
C {lab_pin.sym} 2180 100 0 0 {name=l61 lab=CLKB}
C {lab_pin.sym} 2220 70 0 1 {name=l62 lab=slave}
C {lab_pin.sym} 2220 100 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2220 130 0 1 {name=l64 lab=QB}
C {ipin.sym} -100 -60 0 0 {name=p1 lab=D}
C {ipin.sym} -100 -20 0 0 {name=p2 lab=CLK}
C {ipin.sym} -100 20 0 0 {name=p3 lab=CLKB}
C {opin.sym} 2400 -60 0 0 {name=p4 lab=Q}
C {opin.sym} 2400 -20 0 0 {name=p5 lab=QB}
C {iopin.sym} 2400 20 0 0 {name=p6 lab=VDD}
C {iopin.sym} 2400 60 0 0 {name=p7 lab=VSS}
