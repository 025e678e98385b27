v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {two-input NAND, unit drive} -60 -320 0 0 0.4 0.4 {}
T {parallel p, as the inverter's} 350 -125 0 0 0.2 0.2 {}
T {two in series: twice the inverter's n} 200 100 0 0 0.2 0.2 {}
N 120 -220 120 -130 {}
N 120 -130 120 -100 {}
N 260 -220 260 -130 {}
N 260 -130 260 -100 {}
N 120 -70 120 -40 {}
N 120 -40 260 -40 {}
N 260 -40 260 -70 {}
N 120 -40 120 30 {}
N 120 90 120 130 {}
N 120 160 120 190 {}
N 120 190 120 260 {}
N 80 -100 80 60 {}
N -60 -20 80 -20 {}
N -60 160 80 160 {}
N 260 -40 360 -40 {}
N -60 -220 360 -220 {}
N -60 260 360 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPA w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -100 0 0 {name=MPB w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MNA w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=MNB w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 120 60 0 1 {name=l1 lab=VSS}
C {lab_wire.sym} 120 110 0 1 {name=l2 lab=n1}
C {lab_wire.sym} 220 -100 0 0 {name=l3 lab=B}
C {ipin.sym} -60 -20 0 0 {name=p1 lab=A}
C {ipin.sym} -60 160 0 0 {name=p2 lab=B}
C {opin.sym} 360 -40 0 0 {name=p3 lab=Y}
C {iopin.sym} -60 -220 0 1 {name=p4 lab=VDD}
C {iopin.sym} -60 260 0 1 {name=p5 lab=VSS}
