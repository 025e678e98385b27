v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {single-ended latch sense amplifier with output latch} -300 -620 0 0 0.4 0.4 {}
T {0.8 um like the column precharge PMOS, so both inputs take the same PREB step} -300 410 0 0 0.2 0.2 {}
T {31.8 fF: with the input gate and switch, the same load as the extracted bit line with its column and input (34.6 fF at typical), so the kick is common mode} -300 435 0 0 0.2 0.2 {}
T {1.8u/0.2u, 0.36 um2 each, for 9 mV sigma across the pair} 240 460 0 0 0.2 0.2 {}
T {a weak tail keeps the pair saturated longer, for more gain ahead of the latch} 240 485 0 0 0.2 0.2 {}
T {fbl and fref fall from VDD at a rate set by BL and the sample} 240 -490 0 0 0.2 0.2 {}
T {NOR pair, the first f node to fall releases its output, which holds the other low} 700 -515 0 0 0.2 0.2 {}
T {wide p, since two in series must regenerate at 1.08 V and -40 C} 700 -490 0 0 0.2 0.2 {}
T {0.6u/0.2u, the latch n adds a fifth of its mismatch to the offset} 700 410 0 0 0.2 0.2 {}
T {one and zero see only these inverters, a load that does not depend on the stored Q} 1440 -540 0 0 0.2 0.2 {}
T {n 0.5u so that SO and sob fall fast on a decision} 1440 -490 0 0 0.2 0.2 {}
T {NAND latch set by SO and sob, n 0.6u to pull qlb down fast in a read 1} 1760 -515 0 0 0.2 0.2 {}
T {drives 20 fF} 2700 -490 0 0 0.2 0.2 {}
T {p at L=0.2u leaks a quarter of L=0.13u at fast, for two thirds of the drive} 1760 -490 0 0 0.2 0.2 {}
N -300 80 20 80 {}
N 20 80 20 110 {}
N -300 140 -20 140 {}
N 20 170 20 240 {}
N 20 300 20 380 {}
N 20 140 28 140 {}
N 28 140 28 -460 {}
N 300 -460 300 -290 {}
N 300 -290 300 -260 {}
N 540 -460 540 -290 {}
N 540 -290 540 -260 {}
N 300 -230 300 -70 {}
N 540 -230 540 -70 {}
N 300 -10 300 30 {}
N 300 30 540 30 {}
N 540 30 540 -10 {}
N 440 30 440 260 {}
N 440 290 440 320 {}
N 440 320 440 380 {}
N -300 -40 260 -40 {}
N 20 200 640 200 {}
N 640 200 640 -40 {}
N 640 -40 580 -40 {}
N -300 -360 600 -360 {}
N 600 -360 600 -260 {}
N 600 -260 580 -260 {}
N 260 -360 260 -260 {}
N 400 -360 400 290 {}
N 800 -460 800 -360 {}
N 800 -360 800 -330 {}
N 1360 -460 1360 -360 {}
N 1360 -360 1360 -330 {}
N 800 380 800 30 {}
N 800 30 800 0 {}
N 990 380 990 30 {}
N 990 30 990 0 {}
N 1360 380 1360 30 {}
N 1360 30 1360 0 {}
N 1170 380 1170 30 {}
N 1170 30 1170 0 {}
N 800 -300 800 -260 {}
N 1360 -300 1360 -260 {}
N 800 -200 800 -30 {}
N 1360 -200 1360 -30 {}
N 800 -80 990 -80 {}
N 990 -80 990 -30 {}
N 1360 -80 1170 -80 {}
N 1170 -80 1170 -30 {}
N 700 -330 760 -330 {}
N 700 0 760 0 {}
N 700 -330 700 0 {}
N 1460 -330 1400 -330 {}
N 1460 0 1400 0 {}
N 1460 -420 1460 0 {}
N 540 -70 540 -150 {}
N 540 -150 700 -150 {}
N 300 -190 360 -190 {}
N 360 -190 360 -420 {}
N 360 -420 1460 -420 {}
N 800 -130 1320 -130 {}
N 1320 -130 1320 -230 {}
N 1130 -130 1130 0 {}
N 1360 -160 840 -160 {}
N 840 -160 840 -230 {}
N 1030 -160 1030 0 {}
N 1620 -460 1620 -260 {}
N 1620 -260 1620 -230 {}
N 1620 380 1620 0 {}
N 1620 0 1620 -30 {}
N 1580 -230 1580 -30 {}
N 1620 -200 1620 -60 {}
N 1760 -460 1760 -260 {}
N 1760 -260 1760 -230 {}
N 1760 380 1760 0 {}
N 1760 0 1760 -30 {}
N 1720 -230 1720 -30 {}
N 1760 -200 1760 -60 {}
N 1320 -130 1580 -130 {}
N 1360 -100 1720 -100 {}
N 1960 -460 1960 -360 {}
N 1960 -360 1960 -330 {}
N 2160 -460 2160 -360 {}
N 2160 -360 2160 -330 {}
N 2540 -460 2540 -360 {}
N 2540 -360 2540 -330 {}
N 2360 -460 2360 -360 {}
N 2360 -360 2360 -330 {}
N 1960 380 1960 -10 {}
N 1960 -10 1960 -40 {}
N 2540 380 2540 -10 {}
N 2540 -10 2540 -40 {}
N 1960 -300 1960 -270 {}
N 1960 -270 2160 -270 {}
N 2160 -270 2160 -300 {}
N 1960 -270 1960 -160 {}
N 2540 -300 2540 -270 {}
N 2540 -270 2360 -270 {}
N 2360 -270 2360 -300 {}
N 2540 -270 2540 -160 {}
N 1960 -100 1960 -70 {}
N 2540 -100 2540 -70 {}
N 1920 -330 1920 -130 {}
N 2580 -330 2580 -130 {}
N 1960 -220 2500 -220 {}
N 2500 -220 2500 -40 {}
N 2320 -220 2320 -330 {}
N 2540 -190 2000 -190 {}
N 2000 -190 2000 -40 {}
N 2200 -190 2200 -330 {}
N 1760 -150 1920 -150 {}
N 1620 -80 1680 -80 {}
N 1680 -80 1680 300 {}
N 1680 300 2640 300 {}
N 2640 300 2640 -230 {}
N 2640 -230 2580 -230 {}
N 2760 -460 2760 -260 {}
N 2760 -260 2760 -230 {}
N 2760 380 2760 0 {}
N 2760 0 2760 -30 {}
N 2720 -230 2720 -30 {}
N 2760 -200 2760 -60 {}
N 2540 -200 2720 -200 {}
N 2760 -130 2920 -130 {}
N 2640 300 2920 300 {}
N -300 -460 2920 -460 {}
N -300 380 2920 380 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=MSAMPLE w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 20 270 0 0 {name=CSAMPLE model=cap_cmim w=4.55u l=4.55u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -260 0 0 {name=MRESETBL w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -260 0 1 {name=MRESETREF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -40 0 0 {name=MINBL w=1.8u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -40 0 1 {name=MINREF w=1.8u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 290 0 0 {name=MTAIL w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -330 0 1 {name=MPONEA w=3u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -230 0 0 {name=MPONEB w=1.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 0 0 1 {name=MNONEA w=0.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 0 0 0 {name=MNONEB w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -330 0 0 {name=MPZEROA w=3u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -230 0 1 {name=MPZEROB w=1.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNZEROA w=0.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1010 0 0 1 {name=MNZEROB w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -230 0 0 {name=MPSO w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -30 0 0 {name=MNSO w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -230 0 0 {name=MPSOB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -30 0 0 {name=MNSOB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -330 0 0 {name=MPSET w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -330 0 1 {name=MPSETHOLD w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -130 0 0 {name=MNSET w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -40 0 1 {name=MNSETHOLD w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -330 0 1 {name=MPRESET w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -330 0 0 {name=MPRESETHOLD w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -130 0 1 {name=MNRESET w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -40 0 0 {name=MNRESETHOLD w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 -230 0 0 {name=MPQ w=1.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 -30 0 0 {name=MNQ w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 300 -40 0 1 {name=l1 lab=VSS}
C {lab_wire.sym} 540 -40 0 0 {name=l2 lab=VSS}
C {lab_wire.sym} 560 200 0 0 {name=l3 lab=sample}
C {lab_wire.sym} 500 30 0 0 {name=l4 lab=tail}
C {lab_wire.sym} 800 -230 0 1 {name=l5 lab=VDD}
C {lab_wire.sym} 1360 -230 0 0 {name=l6 lab=VDD}
C {lab_wire.sym} 360 -300 0 0 {name=l7 lab=fbl}
C {lab_wire.sym} 640 -150 0 0 {name=l8 lab=fref}
C {lab_wire.sym} 800 -280 0 0 {name=l9 lab=pzero}
C {lab_wire.sym} 1360 -280 0 1 {name=l10 lab=pone}
C {lab_wire.sym} 1240 -130 0 0 {name=l11 lab=zero}
C {lab_wire.sym} 920 -160 0 0 {name=l12 lab=one}
C {lab_wire.sym} 1960 -130 0 1 {name=l13 lab=VSS}
C {lab_wire.sym} 2540 -130 0 0 {name=l14 lab=VSS}
C {lab_wire.sym} 1840 -150 0 0 {name=l15 lab=sob}
C {lab_wire.sym} 2080 -220 0 0 {name=l16 lab=ql}
C {lab_wire.sym} 2420 -190 0 0 {name=l17 lab=qlb}
C {lab_wire.sym} 1960 -100 0 0 {name=l18 lab=nset}
C {lab_wire.sym} 2540 -100 0 1 {name=l19 lab=nreset}
C {ipin.sym} -300 -40 0 0 {name=p1 lab=BL}
C {ipin.sym} -300 80 0 0 {name=p2 lab=VREF}
C {ipin.sym} -300 140 0 0 {name=p3 lab=PREB}
C {ipin.sym} -300 -360 0 0 {name=p4 lab=SAE}
C {opin.sym} 2920 -130 0 0 {name=p5 lab=Q}
C {opin.sym} 2920 300 0 0 {name=p6 lab=SO}
C {iopin.sym} 2920 -460 0 0 {name=p7 lab=VDD}
C {iopin.sym} 2920 380 0 0 {name=p8 lab=VSS}
