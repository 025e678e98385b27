v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bitcell: 6T2W1B} 0 -400 0 0 0.4 0.4 {}
T {dual word line, single bit line 6T: WL reads and writes 0 through AXL, WL2 writes 1 through AXR} 0 -370 0 0 0.2 0.2 {}
T {sizes, by current: PD 0.4u > AX 0.2u > PU 0.15u/0.35u; symmetric} 0 -345 0 0 0.2 0.2 {}
T {AX 0.2u: same current as 0.15u (inverse narrow-width effect), less Vt mismatch; read 33 uA at slow with PD 0.4u} 0 -320 0 0 0.2 0.2 {}
T {PU L 0.35u: the only way to weaken it below 0.15u; pmos leaks less with L (nmos more: kept at 0.13u)} 0 -295 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 580 -100 0 0 {name=l5 lab=WL2}
C {lab_pin.sym} 620 -130 0 1 {name=l6 lab=BL}
C {lab_pin.sym} 620 -70 0 1 {name=l7 lab=QB}
C {lab_pin.sym} 620 -100 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 230 -100 0 0 {name=l9 lab=QB}
C {lab_pin.sym} 270 -70 0 1 {name=l10 lab=Q}
C {lab_pin.sym} 270 -130 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 270 -100 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 230 60 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 270 30 0 1 {name=l14 lab=Q}
C {lab_pin.sym} 270 90 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 270 60 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 430 -100 0 0 {name=l17 lab=Q}
C {lab_pin.sym} 470 -70 0 1 {name=l18 lab=QB}
C {lab_pin.sym} 470 -130 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 470 -100 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 430 60 0 0 {name=l21 lab=Q}
C {lab_pin.sym} 470 30 0 1 {name=l22 lab=QB}
C {lab_pin.sym} 470 90 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 470 60 0 1 {name=l24 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=BL}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=WL}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=WL2}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VSS}
