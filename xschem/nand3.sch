v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {three-input NAND, unit drive} 0 -240 0 0 0.4 0.4 {}
T {parallel p, as the inverter's} 350 -120 0 0 0.2 0.2 {}
T {three in series: three times the inverter's n} 150 90 0 0 0.2 0.2 {}
T {A is nearest the output: give it the latest input} 150 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPA w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPB w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPC w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MNA w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=MNB w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=MNC w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l1 lab=A}
C {lab_pin.sym} 120 -130 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -100 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 -70 0 1 {name=l4 lab=Y}
C {lab_pin.sym} 180 -100 0 0 {name=l5 lab=B}
C {lab_pin.sym} 220 -130 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -100 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -70 0 1 {name=l8 lab=Y}
C {lab_pin.sym} 280 -100 0 0 {name=l9 lab=C}
C {lab_pin.sym} 320 -130 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 320 -100 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 320 -70 0 1 {name=l12 lab=Y}
C {lab_pin.sym} 80 60 0 0 {name=l13 lab=A}
C {lab_pin.sym} 120 30 0 1 {name=l14 lab=Y}
C {lab_pin.sym} 120 60 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 90 0 1 {name=l16 lab=n1}
C {lab_pin.sym} 80 160 0 0 {name=l17 lab=B}
C {lab_pin.sym} 120 130 0 1 {name=l18 lab=n1}
C {lab_pin.sym} 120 160 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 120 190 0 1 {name=l20 lab=n2}
C {lab_pin.sym} 80 260 0 0 {name=l21 lab=C}
C {lab_pin.sym} 120 230 0 1 {name=l22 lab=n2}
C {lab_pin.sym} 120 260 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 120 290 0 1 {name=l24 lab=VSS}
C {ipin.sym} -100 -60 0 0 {name=p1 lab=A}
C {ipin.sym} -100 -20 0 0 {name=p2 lab=B}
C {ipin.sym} -100 20 0 0 {name=p3 lab=C}
C {opin.sym} 500 -20 0 0 {name=p4 lab=Y}
C {iopin.sym} 500 -60 0 0 {name=p5 lab=VDD}
C {iopin.sym} 500 20 0 0 {name=p6 lab=VSS}
