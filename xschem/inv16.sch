v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {inverter, sixteen times unit drive: clock, SAE and PREB trees} 0 -240 0 0 0.4 0.4 {}
T {eight fingers of the unit p} 150 -120 0 0 0.2 0.2 {}
T {eight fingers of the unit n} 150 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MP w=9.6u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MN w=4.8u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l1 lab=A}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 120 -130 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 120 -70 0 1 {name=l5 lab=Y}
C {lab_pin.sym} 120 70 0 1 {name=l6 lab=Y}
C {lab_pin.sym} 120 100 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 130 0 1 {name=l8 lab=VSS}
C {ipin.sym} -100 -20 0 0 {name=p1 lab=A}
C {opin.sym} 300 -20 0 0 {name=p2 lab=Y}
C {iopin.sym} 300 -60 0 0 {name=p3 lab=VDD}
C {iopin.sym} 300 20 0 0 {name=p4 lab=VSS}
