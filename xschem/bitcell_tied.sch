v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bitcell_tied: replica cell, Q = 0} 0 -400 0 0 0.4 0.4 {}
T {replica cell: the bitcell's devices and sizes, Q held at 0 by tying QB (the Q-side inverter's input) to VDD} 0 -370 0 0 0.2 0.2 {}
T {WL gates AXL (Q side); AXR's gate is tied to VSS, so the bit line sees both access junctions as in the array} 0 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=AXL w=0.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=AXR w=0.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -100 0 0 {name=PUL w=0.15u l=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 60 0 0 {name=PDL w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -100 0 0 {name=PUR w=0.15u l=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 60 0 0 {name=PDR w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l1 lab=WL}
C {lab_pin.sym} 120 -130 0 1 {name=l2 lab=BL}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=Q}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 580 -100 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 620 -130 0 1 {name=l6 lab=BL}
C {lab_pin.sym} 620 -70 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 620 -100 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 230 -100 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 270 -70 0 1 {name=l10 lab=Q}
C {lab_pin.sym} 270 -130 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 270 -100 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 230 60 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 270 30 0 1 {name=l14 lab=Q}
C {lab_pin.sym} 270 90 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 270 60 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 430 -100 0 0 {name=l17 lab=Q}
C {lab_pin.sym} 470 -70 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 470 -130 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 470 -100 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 430 60 0 0 {name=l21 lab=Q}
C {lab_pin.sym} 470 30 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 470 90 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 470 60 0 1 {name=l24 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=BL}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=WL}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VSS}
