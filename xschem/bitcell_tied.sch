v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bitcell_tied: replica cell, Q = 0} 60 -420 0 0 0.4 0.4 {}
T {replica cell: the bitcell's devices and sizes, Q held at 0 by tying QB (the Q-side inverter's input) to VDD} 60 -390 0 0 0.2 0.2 {}
T {WL gates AXL (Q side); AXR's gate is tied to VSS, so the bit line sees both access junctions as in the array} 60 -365 0 0 0.2 0.2 {}
N 60 -220 700 -220 {}
N 60 200 700 200 {}
N 140 -100 60 -100 {}
N 180 -70 180 30 {}
N 180 -20 60 -20 {}
N 180 -100 205 -100 {}
N 205 -100 205 200 {}
N 180 60 205 60 {}
N 140 60 140 200 {}
N 180 -130 240 -130 {}
N 240 -130 240 -40 {}
N 240 -40 320 -40 {}
N 320 -40 620 -40 {}
N 320 -70 320 30 {}
N 620 -100 620 60 {}
N 180 90 280 90 {}
N 280 90 280 60 {}
N 280 -100 280 60 {}
N 280 0 580 0 {}
N 580 -220 580 -130 {}
N 580 -130 580 -100 {}
N 580 -100 580 -70 {}
N 580 -70 580 30 {}
N 320 -220 320 -130 {}
N 320 -130 320 -100 {}
N 320 60 320 90 {}
N 320 90 320 200 {}
N 580 60 580 90 {}
N 580 90 580 200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -100 2 1 {name=AXL w=0.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 60 0 0 {name=AXR w=0.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=PUL w=0.15u l=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=PDL w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 1 {name=PUR w=0.15u l=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 1 {name=PDR w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 500 -40 0 0 {name=l1 lab=Q}
C {lab_wire.sym} 460 0 0 0 {name=l2 lab=VDD}
C {iopin.sym} 60 -20 0 1 {name=p1 lab=BL}
C {ipin.sym} 60 -100 0 0 {name=p2 lab=WL}
C {iopin.sym} 60 -220 0 1 {name=p3 lab=VDD}
C {iopin.sym} 60 200 0 1 {name=p4 lab=VSS}
