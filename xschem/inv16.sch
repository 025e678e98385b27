v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {inverter, sixteen times unit drive: clock, SAE and PREB trees} -40 -300 0 0 0.4 0.4 {}
T {eight fingers of the unit p} 200 -125 0 0 0.2 0.2 {}
T {eight fingers of the unit n} 200 75 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MP w=9.6u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MN w=4.8u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -40 0 0 0 {name=p1 lab=A}
C {opin.sym} 260 0 0 0 {name=p2 lab=Y}
C {iopin.sym} -40 -200 0 1 {name=p3 lab=VDD}
C {iopin.sym} -40 200 0 1 {name=p4 lab=VSS}
