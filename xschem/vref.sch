v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {resistor reference at 0.88 VDD} -640 -480 0 0 0.4 0.4 {}
T {3.6 kOhm, 0.12 of 30 kOhm, 40 uA at 1.2 V} 30 -235 0 0 0.2 0.2 {}
T {26 kOhm, 0.88 of 30 kOhm less the footer's 0.4 kOhm} 30 -60 0 0 0.2 0.2 {}
T {L=0.13u leaks least, off below 5 nA at fast} 60 170 0 0 0.2 0.2 {}
T {capacitors in the inverse ratio of the resistors (7.3 to 1) make a compensated divider} -640 -420 0 0 0.2 0.2 {}
T {so VREF steps with VDD and with the footer} -640 -395 0 0 0.2 0.2 {}
T {3.8 pF in all, so a read by 17 amplifiers leaves under 1 mV at the next sample} -640 -370 0 0 0.2 0.2 {}
T {the 17 samples add 0.55 pF beside CBOTTOM, and the rest settles through the resistors in 14 ns} -640 -345 0 0 0.2 0.2 {}
N 0 -280 0 -180 {}
N -250 -280 -250 -180 {}
N 0 -120 0 -30 {}
N -250 -120 -250 -30 {}
N -250 -75 0 -75 {}
N 0 -75 560 -75 {}
N 0 30 0 100 {}
N -250 30 -250 65 {}
N -250 65 0 65 {}
N 0 130 0 160 {}
N 0 160 0 240 {}
N -640 130 -40 130 {}
N -640 -280 560 -280 {}
N -640 240 560 240 {}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=RTOP w=1u l=13.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RBOTTOM w=1u l=101u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 130 0 0 {name=MFOOT w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -250 -150 0 0 {name=CTOP model=cap_cmim w=47u l=47u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -250 0 0 0 {name=CBOTTOM model=cap_cmim w=17.3u l=17.3u m=1 spiceprefix=X}
C {lab_wire.sym} -120 65 0 0 {name=l1 lab=foot}
C {opin.sym} 560 -75 0 0 {name=p1 lab=VREF}
C {ipin.sym} -640 130 0 0 {name=p2 lab=REFEN}
C {iopin.sym} -640 -280 0 1 {name=p3 lab=VDD}
C {iopin.sym} -640 240 0 1 {name=p4 lab=VSS}
