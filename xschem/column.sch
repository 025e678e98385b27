v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bit-line precharge and pull-down write drivers} 0 -340 0 0 0.4 0.4 {}
T {precharge: 0 V to 90 % of VDD on 20 fF in half the 0.8 ns gap at fs} 60 -260 0 0 0.2 0.2 {}
T {enables next to BL, so a read sees only their two off drains} 360 -260 0 0 0.2 0.2 {}
T {phase 1: D = 0 pulls low} 360 -230 0 0 0.2 0.2 {}
T {phase 2: D = 1 pulls low} 660 -230 0 0 0.2 0.2 {}
T {enables at 1.2u, since W0EN and W1EN each drive 16 columns} 360 200 0 0 0.2 0.2 {}
T {data n at 2.0u loads only its own flop, and holds BL near 40 mV against a cell at slow} 360 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPRE w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MEN0 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MDB w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=MEN1 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MD w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l1 lab=PREB}
C {lab_pin.sym} 120 -130 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -100 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 -70 0 1 {name=l4 lab=BL}
C {lab_pin.sym} 380 -100 0 0 {name=l5 lab=W0EN}
C {lab_pin.sym} 420 -130 0 1 {name=l6 lab=BL}
C {lab_pin.sym} 420 -100 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 -70 0 1 {name=l8 lab=stack0}
C {lab_pin.sym} 380 100 0 0 {name=l9 lab=DB}
C {lab_pin.sym} 420 70 0 1 {name=l10 lab=stack0}
C {lab_pin.sym} 420 100 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 130 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 680 -100 0 0 {name=l13 lab=W1EN}
C {lab_pin.sym} 720 -130 0 1 {name=l14 lab=BL}
C {lab_pin.sym} 720 -100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 720 -70 0 1 {name=l16 lab=stack1}
C {lab_pin.sym} 680 100 0 0 {name=l17 lab=D}
C {lab_pin.sym} 720 70 0 1 {name=l18 lab=stack1}
C {lab_pin.sym} 720 100 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 720 130 0 1 {name=l20 lab=VSS}
C {iopin.sym} 900 -100 0 0 {name=p1 lab=BL}
C {ipin.sym} -100 -60 0 0 {name=p2 lab=PREB}
C {ipin.sym} -100 -20 0 0 {name=p3 lab=W0EN}
C {ipin.sym} -100 20 0 0 {name=p4 lab=W1EN}
C {ipin.sym} -100 60 0 0 {name=p5 lab=D}
C {ipin.sym} -100 100 0 0 {name=p6 lab=DB}
C {iopin.sym} 900 -60 0 0 {name=p7 lab=VDD}
C {iopin.sym} 900 -20 0 0 {name=p8 lab=VSS}
