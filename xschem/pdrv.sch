v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {predecoded-line driver} -40 -300 0 0 0.4 0.4 {}
T {twice the inverter: eight NAND3 inputs and the wire along the decoder} 200 -125 0 0 0.2 0.2 {}
T {p twice n: equal rise and fall; L 0.15u halves its standby leakage at fast} 200 75 0 0 0.2 0.2 {}
N 120 -200 120 -130 {}
N 120 -130 120 -100 {}
N 120 100 120 130 {}
N 120 130 120 200 {}
N 80 -100 80 100 {}
N 120 -70 120 70 {}
N -40 0 80 0 {}
N 120 0 260 0 {}
N -40 -200 260 -200 {}
N -40 200 260 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MP w=1.2u l=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MN w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -40 0 0 0 {name=p1 lab=A}
C {opin.sym} 260 0 0 0 {name=p2 lab=Y}
C {iopin.sym} -40 -200 0 1 {name=p3 lab=VDD}
C {iopin.sym} -40 200 0 1 {name=p4 lab=VSS}
