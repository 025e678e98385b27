v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {delay stage: Y follows A and EN after a slow rise, and falls at once when either falls} -60 -470 0 0 0.4 0.4 {}
T {plain NAND2 gate} 300 -240 0 0 0.2 0.2 {}
T {starved pull-up: long channel sets the rise delay} 460 -150 0 0 0.2 0.2 {}
T {strong pull-down: fast reset} 460 40 0 0 0.2 0.2 {}
T {gate load, about 7 fF} 680 40 0 0 0.2 0.2 {}
T {restoring inverters: sharp edges out} 860 -400 0 0 0.2 0.2 {}
N 120 -320 120 -230 {}
N 120 -230 120 -200 {}
N 260 -320 260 -230 {}
N 260 -230 260 -200 {}
N 120 -170 120 -140 {}
N 120 -140 260 -140 {}
N 260 -140 260 -170 {}
N 120 -140 120 -30 {}
N 120 30 120 70 {}
N 120 100 120 130 {}
N 120 130 120 260 {}
N 80 -200 80 0 {}
N -60 -100 80 -100 {}
N -60 100 80 100 {}
N 420 -320 420 -130 {}
N 420 -130 420 -100 {}
N 420 100 420 130 {}
N 420 130 420 260 {}
N 380 -100 380 100 {}
N 420 -70 420 70 {}
N 260 -140 340 -140 {}
N 340 -140 340 0 {}
N 340 0 380 0 {}
N 420 0 560 0 {}
N 560 0 560 100 {}
N 560 100 580 100 {}
N 620 70 620 100 {}
N 620 100 620 130 {}
N 620 130 620 260 {}
N 820 -320 820 -130 {}
N 820 -130 820 -100 {}
N 820 100 820 130 {}
N 820 130 820 260 {}
N 780 -100 780 100 {}
N 820 -70 820 70 {}
N 1020 -320 1020 -130 {}
N 1020 -130 1020 -100 {}
N 1020 100 1020 130 {}
N 1020 130 1020 260 {}
N 980 -100 980 100 {}
N 1020 -70 1020 70 {}
N 560 0 780 0 {}
N 820 0 980 0 {}
N 1020 0 1200 0 {}
N 900 0 900 180 {}
N 900 180 1200 180 {}
N -60 -320 1200 -320 {}
N -60 260 1200 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPA w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 0 {name=MPB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MNA w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MNB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPS w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNS w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MC w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MP2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MN2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 120 0 0 1 {name=l1 lab=VSS}
C {lab_wire.sym} 120 50 0 1 {name=l2 lab=n1}
C {lab_wire.sym} 220 -200 0 0 {name=l3 lab=EN}
C {lab_wire.sym} 300 -140 0 0 {name=l4 lab=N}
C {lab_wire.sym} 500 0 0 0 {name=l5 lab=X}
C {ipin.sym} -60 -100 0 0 {name=p1 lab=A}
C {ipin.sym} -60 100 0 0 {name=p2 lab=EN}
C {opin.sym} 1200 0 0 0 {name=p3 lab=Y}
C {opin.sym} 1200 180 0 0 {name=p4 lab=YB}
C {iopin.sym} -60 -320 0 1 {name=p5 lab=VDD}
C {iopin.sym} -60 260 0 1 {name=p6 lab=VSS}
