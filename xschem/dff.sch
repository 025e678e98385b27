v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {master-slave flip-flop, rising edge, no local clock inverter} -60 -485 0 0 0.4 0.4 {}
T {input gate: open while CLK is low} -40 -360 0 0 0.2 0.2 {}
T {master inverter drives the slave node through the slave gate} 180 -360 0 0 0.2 0.2 {}
T {master keeper at minimum size, clocked so that it never fights the input gate} 300 -385 0 0 0.2 0.2 {}
T {slave gate: open while CLK is high} 560 -360 0 0 0.2 0.2 {}
T {Q driver for about 20 fF: three predecoder inputs and wire} 720 -410 0 0 0.2 0.2 {}
T {QB driver, also the slave keeper, so QB follows Q by one stage} 860 -360 0 0 0.2 0.2 {}
T {p devices that rest off in standby at L 0.15u, which leaks half of L 0.13u at fast for a tenth less drive} 180 -435 0 0 0.2 0.2 {}
T {keeper gate at minimum size, to limit the fight when CLK and CLKB overlap} 1000 -385 0 0 0.2 0.2 {}
N 30 -90 30 90 {}
N 90 -90 90 90 {}
N 60 -130 60 -160 {}
N 60 130 60 160 {}
N 240 -320 240 -130 {}
N 240 -130 240 -100 {}
N 240 320 240 130 {}
N 240 130 240 100 {}
N 200 -100 200 100 {}
N 240 -70 240 70 {}
N 360 -320 360 -130 {}
N 360 -130 360 -100 {}
N 360 320 360 130 {}
N 360 130 360 100 {}
N 320 -100 320 100 {}
N 360 -70 360 70 {}
N 430 90 430 -90 {}
N 490 90 490 -90 {}
N 460 -130 460 -160 {}
N 460 130 460 160 {}
N 590 90 590 -90 {}
N 650 90 650 -90 {}
N 620 -130 620 -160 {}
N 620 130 620 160 {}
N 780 -320 780 -130 {}
N 780 -130 780 -100 {}
N 780 320 780 130 {}
N 780 130 780 100 {}
N 740 -100 740 100 {}
N 780 -70 780 70 {}
N 920 -320 920 -130 {}
N 920 -130 920 -100 {}
N 920 320 920 130 {}
N 920 130 920 100 {}
N 880 -100 880 100 {}
N 920 -70 920 70 {}
N 1010 -90 1010 90 {}
N 1070 -90 1070 90 {}
N 1040 -130 1040 -160 {}
N 1040 130 1040 160 {}
N -60 0 30 0 {}
N 90 0 200 0 {}
N 240 0 320 0 {}
N 360 0 430 0 {}
N 490 0 520 0 {}
N 520 0 520 -240 {}
N 520 -240 150 -240 {}
N 150 -240 150 0 {}
N 320 100 320 240 {}
N 320 240 570 240 {}
N 570 240 570 0 {}
N 570 0 590 0 {}
N 650 0 740 0 {}
N 780 0 880 0 {}
N 920 0 1010 0 {}
N 1070 0 1100 0 {}
N 1100 0 1100 -240 {}
N 1100 -240 700 -240 {}
N 700 -240 700 0 {}
N 880 100 880 240 {}
N 880 240 1160 240 {}
N 960 0 960 200 {}
N 960 200 1160 200 {}
N -60 -160 60 -160 {}
N -60 160 60 160 {}
N -60 -320 1160 -320 {}
N -60 320 1160 320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -110 3 1 {name=MP1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 110 1 1 {name=MN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -100 0 0 {name=MP2 w=0.8u l=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 100 0 0 {name=MN2 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -100 0 0 {name=MP3 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 100 0 0 {name=MN3 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 110 3 0 {name=MP4 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -110 1 0 {name=MN4 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 110 3 0 {name=MP5 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -110 1 0 {name=MN5 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -100 0 0 {name=MP6 w=1.2u l=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 100 0 0 {name=MN6 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP7 w=1.2u l=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MN7 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -110 3 1 {name=MP8 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 110 1 1 {name=MN8 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 60 -160 0 1 {name=l1 lab=CLK}
C {lab_wire.sym} 60 160 0 1 {name=l2 lab=CLKB}
C {lab_wire.sym} 60 -90 0 1 {name=l3 lab=VDD}
C {lab_wire.sym} 60 90 0 1 {name=l4 lab=VSS}
C {lab_wire.sym} 460 -160 0 1 {name=l5 lab=CLK}
C {lab_wire.sym} 460 160 0 1 {name=l6 lab=CLKB}
C {lab_wire.sym} 460 90 0 1 {name=l7 lab=VDD}
C {lab_wire.sym} 460 -90 0 1 {name=l8 lab=VSS}
C {lab_wire.sym} 620 -160 0 1 {name=l9 lab=CLK}
C {lab_wire.sym} 620 160 0 1 {name=l10 lab=CLKB}
C {lab_wire.sym} 620 90 0 1 {name=l11 lab=VDD}
C {lab_wire.sym} 620 -90 0 1 {name=l12 lab=VSS}
C {lab_wire.sym} 1040 -160 0 1 {name=l13 lab=CLK}
C {lab_wire.sym} 1040 160 0 1 {name=l14 lab=CLKB}
C {lab_wire.sym} 1040 -90 0 1 {name=l15 lab=VDD}
C {lab_wire.sym} 1040 90 0 1 {name=l16 lab=VSS}
C {lab_wire.sym} 190 0 0 0 {name=l17 lab=master}
C {lab_wire.sym} 410 0 0 0 {name=l18 lab=master_keep}
C {lab_wire.sym} 300 0 0 0 {name=l19 lab=master_b}
C {lab_wire.sym} 730 0 0 0 {name=l20 lab=slave}
C {ipin.sym} -60 0 0 0 {name=p1 lab=D}
C {ipin.sym} -60 -160 0 0 {name=p2 lab=CLK}
C {ipin.sym} -60 160 0 0 {name=p3 lab=CLKB}
C {opin.sym} 1160 240 0 0 {name=p4 lab=Q}
C {opin.sym} 1160 200 0 0 {name=p5 lab=QB}
C {iopin.sym} -60 -320 0 1 {name=p6 lab=VDD}
C {iopin.sym} -60 320 0 1 {name=p7 lab=VSS}
