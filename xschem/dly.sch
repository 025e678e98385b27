v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {delay stage: Y follows A and EN after a slow rise, and falls at once when either falls} 0 -340 0 0 0.4 0.4 {}
T {plain NAND2 gate} 150 -230 0 0 0.2 0.2 {}
T {starved pull-up: long channel sets the rise delay} 450 -160 0 0 0.2 0.2 {}
T {strong pull-down: fast reset} 450 60 0 0 0.2 0.2 {}
T {gate load, about 7 fF} 650 60 0 0 0.2 0.2 {}
T {restoring inverters: sharp edges out} 850 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPA w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MPB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MNA w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MNB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -200 0 0 {name=l1 lab=A}
C {lab_pin.sym} 120 -230 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -200 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 -170 0 1 {name=l4 lab=N}
C {lab_pin.sym} 180 -200 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 220 -230 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -200 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -170 0 1 {name=l8 lab=N}
C {lab_pin.sym} 80 0 0 0 {name=l9 lab=A}
C {lab_pin.sym} 120 -30 0 1 {name=l10 lab=N}
C {lab_pin.sym} 120 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 120 30 0 1 {name=l12 lab=n1}
C {lab_pin.sym} 80 100 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 120 70 0 1 {name=l14 lab=n1}
C {lab_pin.sym} 120 100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 130 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPS w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNS w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l17 lab=N}
C {lab_pin.sym} 420 -130 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 420 -100 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 420 -70 0 1 {name=l20 lab=X}
C {lab_pin.sym} 380 100 0 0 {name=l21 lab=N}
C {lab_pin.sym} 420 70 0 1 {name=l22 lab=X}
C {lab_pin.sym} 420 100 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 130 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MC w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l25 lab=X}
C {lab_pin.sym} 620 70 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 130 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l29 lab=X}
C {lab_pin.sym} 820 -130 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 820 -100 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 820 -70 0 1 {name=l32 lab=YB}
C {lab_pin.sym} 780 100 0 0 {name=l33 lab=X}
C {lab_pin.sym} 820 70 0 1 {name=l34 lab=YB}
C {lab_pin.sym} 820 100 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 130 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MP2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MN2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l37 lab=YB}
C {lab_pin.sym} 1020 -130 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1020 -100 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1020 -70 0 1 {name=l40 lab=Y}
C {lab_pin.sym} 980 100 0 0 {name=l41 lab=YB}
C {lab_pin.sym} 1020 70 0 1 {name=l42 lab=Y}
C {lab_pin.sym} 1020 100 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 130 0 1 {name=l44 lab=VSS}
C {ipin.sym} -100 -60 0 0 {name=p1 lab=A}
C {ipin.sym} -100 -20 0 0 {name=p2 lab=EN}
C {opin.sym} 1200 -60 0 0 {name=p3 lab=Y}
C {opin.sym} 1200 -20 0 0 {name=p4 lab=YB}
C {iopin.sym} 1200 20 0 0 {name=p5 lab=VDD}
C {iopin.sym} 1200 60 0 0 {name=p6 lab=VSS}
