v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {standby header of the drivers: REFEN low takes VDDH off VDD} -40 -300 0 0 0.4 0.4 {}
T {unit inverter, static load} -40 240 0 0 0.2 0.2 {}
T {a unit of 20 um, repeated for each rail's load; L 0.25u leaks a sixth of L 0.13u at fast} 300 -250 0 0 0.2 0.2 {}
T {four fingers of 5u} 460 -125 0 0 0.2 0.2 {}
N 120 -200 120 -130 {}
N 120 -130 120 -100 {}
N 120 100 120 130 {}
N 120 130 120 200 {}
N 80 -100 80 100 {}
N 120 -70 120 70 {}
N -40 0 80 0 {}
N 120 0 340 0 {}
N 340 0 340 -100 {}
N 340 -100 380 -100 {}
N 420 -200 420 -130 {}
N 420 -130 420 -100 {}
N 420 -70 420 0 {}
N 420 0 600 0 {}
N -40 -200 600 -200 {}
N -40 200 600 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPINV w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MNINV w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MHEADER w=20u l=0.25u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {ipin.sym} -40 0 0 0 {name=p1 lab=REFEN}
C {opin.sym} 600 0 0 0 {name=p2 lab=VDDH}
C {iopin.sym} -40 -200 0 1 {name=p3 lab=VDD}
C {iopin.sym} -40 200 0 1 {name=p4 lab=VSS}
