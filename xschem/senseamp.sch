v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {single-ended latch sense amplifier with output latch} -560 -440 0 0 0.4 0.4 {}
T {0.8 um like the column precharge PMOS, so both inputs take the same PREB step} -560 40 0 0 0.2 0.2 {}
T {31.8 fF: with the input gate and switch, the same load as the extracted bit line with its column and input (34.6 fF at typical), so the kick is common mode} -560 310 0 0 0.2 0.2 {}
T {1.8u/0.2u, 0.36 um2 each, for 9 mV sigma across the pair} 230 60 0 0 0.2 0.2 {}
T {a weak tail keeps the pair saturated longer, for more gain ahead of the latch} 200 260 0 0 0.2 0.2 {}
T {fbl and fref fall from VDD at a rate set by BL and the sample} -20 -150 0 0 0.2 0.2 {}
T {NOR pair, the first f node to fall releases its output, which holds the other low} 460 -320 0 0 0.2 0.2 {}
T {wide p, since two in series must regenerate at 1.08 V and -40 C} 460 -290 0 0 0.2 0.2 {}
T {0.6u/0.2u, the latch n adds a fifth of its mismatch to the offset} 560 110 0 0 0.2 0.2 {}
T {one and zero see only these inverters, a load that does not depend on the stored Q} 1000 -320 0 0 0.2 0.2 {}
T {n 0.5u so that SO and sob fall fast on a decision} 1000 -290 0 0 0.2 0.2 {}
T {NAND latch set by SO and sob, n 0.6u to pull qlb down fast in a read 1} 1300 -290 0 0 0.2 0.2 {}
T {drives 20 fF} 1830 -290 0 0 0.2 0.2 {}
T {p at L=0.2u leaks a quarter of L=0.13u at fast, for two thirds of the drive} 1300 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 100 0 0 {name=MSAMPLE w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -280 250 0 0 {name=CSAMPLE model=cap_cmim w=4.55u l=4.55u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MRESETBL w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MRESETREF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 80 0 0 {name=MINBL w=1.8u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=MINREF w=1.8u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 220 0 0 {name=MTAIL w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MPONEA w=3u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MPONEB w=1.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 40 0 0 {name=MNONEA w=0.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=MNONEB w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPZEROA w=3u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPZEROB w=1.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 40 0 0 {name=MNZEROA w=0.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 40 0 0 {name=MNZEROB w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -200 0 0 {name=MPSO w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -60 0 0 {name=MNSO w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -200 0 0 {name=MPSOB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -60 0 0 {name=MNSOB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MPSET w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MPSETHOLD w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -60 0 0 {name=MNSET w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 40 0 0 {name=MNSETHOLD w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -200 0 0 {name=MPRESET w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -200 0 0 {name=MPRESETHOLD w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -60 0 0 {name=MNRESET w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 40 0 0 {name=MNRESETHOLD w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -200 0 0 {name=MPQ w=1.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 -60 0 0 {name=MNQ w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 100 0 0 {name=l1 lab=PREB}
C {lab_pin.sym} -280 70 0 1 {name=l2 lab=VREF}
C {lab_pin.sym} -280 130 0 1 {name=l3 lab=sample}
C {lab_pin.sym} -280 100 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} -280 220 0 1 {name=l5 lab=sample}
C {lab_pin.sym} -280 280 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 -60 0 0 {name=l7 lab=SAE}
C {lab_pin.sym} 20 -90 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=fbl}
C {lab_pin.sym} 20 -60 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 280 -60 0 0 {name=l11 lab=SAE}
C {lab_pin.sym} 320 -90 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=fref}
C {lab_pin.sym} 320 -60 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 80 80 0 0 {name=l15 lab=BL}
C {lab_pin.sym} 120 50 0 1 {name=l16 lab=fbl}
C {lab_pin.sym} 120 110 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 120 80 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 180 80 0 0 {name=l19 lab=sample}
C {lab_pin.sym} 220 50 0 1 {name=l20 lab=fref}
C {lab_pin.sym} 220 110 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 220 80 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 130 220 0 0 {name=l23 lab=SAE}
C {lab_pin.sym} 170 190 0 1 {name=l24 lab=tail}
C {lab_pin.sym} 170 250 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 170 220 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 480 -200 0 0 {name=l27 lab=fbl}
C {lab_pin.sym} 520 -230 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 520 -170 0 1 {name=l29 lab=pone}
C {lab_pin.sym} 520 -200 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 480 -100 0 0 {name=l31 lab=zero}
C {lab_pin.sym} 520 -130 0 1 {name=l32 lab=pone}
C {lab_pin.sym} 520 -70 0 1 {name=l33 lab=one}
C {lab_pin.sym} 520 -100 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 480 40 0 0 {name=l35 lab=fbl}
C {lab_pin.sym} 520 10 0 1 {name=l36 lab=one}
C {lab_pin.sym} 520 70 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 520 40 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 580 40 0 0 {name=l39 lab=zero}
C {lab_pin.sym} 620 10 0 1 {name=l40 lab=one}
C {lab_pin.sym} 620 70 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 620 40 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 780 -200 0 0 {name=l43 lab=fref}
C {lab_pin.sym} 820 -230 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 820 -170 0 1 {name=l45 lab=pzero}
C {lab_pin.sym} 820 -200 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l47 lab=one}
C {lab_pin.sym} 820 -130 0 1 {name=l48 lab=pzero}
C {lab_pin.sym} 820 -70 0 1 {name=l49 lab=zero}
C {lab_pin.sym} 820 -100 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 780 40 0 0 {name=l51 lab=fref}
C {lab_pin.sym} 820 10 0 1 {name=l52 lab=zero}
C {lab_pin.sym} 820 70 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 820 40 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 880 40 0 0 {name=l55 lab=one}
C {lab_pin.sym} 920 10 0 1 {name=l56 lab=zero}
C {lab_pin.sym} 920 70 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 920 40 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1030 -200 0 0 {name=l59 lab=zero}
C {lab_pin.sym} 1070 -230 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1070 -170 0 1 {name=l61 lab=SO}
C {lab_pin.sym} 1070 -200 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1030 -60 0 0 {name=l63 lab=zero}
C {lab_pin.sym} 1070 -90 0 1 {name=l64 lab=SO}
C {lab_pin.sym} 1070 -30 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1070 -60 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1130 -200 0 0 {name=l67 lab=one}
C {lab_pin.sym} 1170 -230 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1170 -170 0 1 {name=l69 lab=sob}
C {lab_pin.sym} 1170 -200 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 1130 -60 0 0 {name=l71 lab=one}
C {lab_pin.sym} 1170 -90 0 1 {name=l72 lab=sob}
C {lab_pin.sym} 1170 -30 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1170 -60 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1280 -200 0 0 {name=l75 lab=sob}
C {lab_pin.sym} 1320 -230 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 1320 -170 0 1 {name=l77 lab=ql}
C {lab_pin.sym} 1320 -200 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1380 -200 0 0 {name=l79 lab=qlb}
C {lab_pin.sym} 1420 -230 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 1420 -170 0 1 {name=l81 lab=ql}
C {lab_pin.sym} 1420 -200 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1280 -60 0 0 {name=l83 lab=sob}
C {lab_pin.sym} 1320 -90 0 1 {name=l84 lab=ql}
C {lab_pin.sym} 1320 -30 0 1 {name=l85 lab=nset}
C {lab_pin.sym} 1320 -60 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1280 40 0 0 {name=l87 lab=qlb}
C {lab_pin.sym} 1320 10 0 1 {name=l88 lab=nset}
C {lab_pin.sym} 1320 70 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1320 40 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1530 -200 0 0 {name=l91 lab=SO}
C {lab_pin.sym} 1570 -230 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 1570 -170 0 1 {name=l93 lab=qlb}
C {lab_pin.sym} 1570 -200 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 1630 -200 0 0 {name=l95 lab=ql}
C {lab_pin.sym} 1670 -230 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 1670 -170 0 1 {name=l97 lab=qlb}
C {lab_pin.sym} 1670 -200 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 1530 -60 0 0 {name=l99 lab=SO}
C {lab_pin.sym} 1570 -90 0 1 {name=l100 lab=qlb}
C {lab_pin.sym} 1570 -30 0 1 {name=l101 lab=nreset}
C {lab_pin.sym} 1570 -60 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 1530 40 0 0 {name=l103 lab=ql}
C {lab_pin.sym} 1570 10 0 1 {name=l104 lab=nreset}
C {lab_pin.sym} 1570 70 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1570 40 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 1830 -200 0 0 {name=l107 lab=qlb}
C {lab_pin.sym} 1870 -230 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 1870 -170 0 1 {name=l109 lab=Q}
C {lab_pin.sym} 1870 -200 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 1830 -60 0 0 {name=l111 lab=qlb}
C {lab_pin.sym} 1870 -90 0 1 {name=l112 lab=Q}
C {lab_pin.sym} 1870 -30 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1870 -60 0 1 {name=l114 lab=VSS}
C {ipin.sym} -600 -260 0 0 {name=p1 lab=BL}
C {ipin.sym} -600 -220 0 0 {name=p2 lab=VREF}
C {ipin.sym} -600 -180 0 0 {name=p3 lab=PREB}
C {ipin.sym} -600 -140 0 0 {name=p4 lab=SAE}
C {opin.sym} 2050 -260 0 0 {name=p5 lab=Q}
C {opin.sym} 2050 -220 0 0 {name=p6 lab=SO}
C {iopin.sym} 2050 -180 0 0 {name=p7 lab=VDD}
C {iopin.sym} 2050 -140 0 0 {name=p8 lab=VSS}
