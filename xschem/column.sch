v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bit-line precharge and pull-down write drivers} -60 -400 0 0 0.4 0.4 {}
T {precharge: 0 V to 90 % of VDD on 20 fF in half the 0.8 ns gap at fs} 160 -190 0 0 0.2 0.2 {}
T {enables next to BL, so a read sees only their two off drains} 360 -310 0 0 0.2 0.2 {}
T {phase 1: D = 0 pulls low} 360 -150 0 0 0.2 0.2 {}
T {phase 2: D = 1 pulls low} 660 -150 0 0 0.2 0.2 {}
T {enables at 1.2u, since W0EN and W1EN each drive 16 columns} 360 230 0 0 0.2 0.2 {}
T {data n at 2.0u loads only its own flop, and holds BL near 40 mV against a cell at slow} 360 255 0 0 0.2 0.2 {}
N 120 -260 120 -190 {}
N 120 -190 120 -160 {}
N -60 -160 80 -160 {}
N 120 -130 120 -90 {}
N 120 -90 860 -90 {}
N 420 -50 420 -90 {}
N 720 -50 720 -90 {}
N 420 10 420 50 {}
N 420 80 420 110 {}
N 420 110 420 200 {}
N 720 10 720 50 {}
N 720 80 720 110 {}
N 720 110 720 200 {}
N -60 -20 380 -20 {}
N -60 80 380 80 {}
N -60 -260 860 -260 {}
N -60 200 860 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -160 0 0 {name=MPRE w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -20 0 0 {name=MEN0 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 0 {name=MDB w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -20 0 0 {name=MEN1 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=MD w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 420 -20 0 1 {name=l1 lab=VSS}
C {lab_wire.sym} 720 -20 0 1 {name=l2 lab=VSS}
C {lab_wire.sym} 420 30 0 1 {name=l3 lab=stack0}
C {lab_wire.sym} 720 30 0 1 {name=l4 lab=stack1}
C {lab_wire.sym} 680 -20 0 0 {name=l5 lab=W1EN}
C {lab_wire.sym} 680 80 0 0 {name=l6 lab=D}
C {iopin.sym} 860 -90 0 0 {name=p1 lab=BL}
C {ipin.sym} -60 -160 0 0 {name=p2 lab=PREB}
C {ipin.sym} -60 -20 0 0 {name=p3 lab=W0EN}
C {ipin.sym} -60 20 0 0 {name=p4 lab=W1EN}
C {ipin.sym} -60 120 0 0 {name=p5 lab=D}
C {ipin.sym} -60 80 0 0 {name=p6 lab=DB}
C {iopin.sym} -60 -260 0 1 {name=p7 lab=VDD}
C {iopin.sym} -60 200 0 1 {name=p8 lab=VSS}
