* wispram top level

* wispram_core brings out one supply a block, so that standby current can be read by block;
* the macro ties them together.
.subckt wispram_core CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ TRIM0 TRIM1 TRIM2 REFEN VDDA VDDR VDDP VDDV VSS

* input flops
xfce CE CLKI CLKB ceq ceqb VDDP VSS dff
xfwe WE CLKI CLKB weq weqb VDDP VSS dff
xfa0 A0 CLKI CLKB aq0 aqb0 VDDP VSS dff
xfa1 A1 CLKI CLKB aq1 aqb1 VDDP VSS dff
xfa2 A2 CLKI CLKB aq2 aqb2 VDDP VSS dff
xfa3 A3 CLKI CLKB aq3 aqb3 VDDP VSS dff
xfd0 D0 CLKI CLKB dq0 dqb0 VDDP VSS dff
xfd1 D1 CLKI CLKB dq1 dqb1 VDDP VSS dff
xfd2 D2 CLKI CLKB dq2 dqb2 VDDP VSS dff
xfd3 D3 CLKI CLKB dq3 dqb3 VDDP VSS dff
xfd4 D4 CLKI CLKB dq4 dqb4 VDDP VSS dff
xfd5 D5 CLKI CLKB dq5 dqb5 VDDP VSS dff
xfd6 D6 CLKI CLKB dq6 dqb6 VDDP VSS dff
xfd7 D7 CLKI CLKB dq7 dqb7 VDDP VSS dff
xfd8 D8 CLKI CLKB dq8 dqb8 VDDP VSS dff
xfd9 D9 CLKI CLKB dq9 dqb9 VDDP VSS dff
xfd10 D10 CLKI CLKB dq10 dqb10 VDDP VSS dff
xfd11 D11 CLKI CLKB dq11 dqb11 VDDP VSS dff
xfd12 D12 CLKI CLKB dq12 dqb12 VDDP VSS dff
xfd13 D13 CLKI CLKB dq13 dqb13 VDDP VSS dff
xfd14 D14 CLKI CLKB dq14 dqb14 VDDP VSS dff
xfd15 D15 CLKI CLKB dq15 dqb15 VDDP VSS dff

* timing and replica column
xtim CLK ceq weq weqb TRIM0 TRIM1 TRIM2 VREF RBL RWL CLKI CLKB PREB WLEN WL2EN W0EN W1EN SAE VDDH VDDP VSS timing
xrep RBL RWL VDDR VSS replica

* row decoder
xdec aq0 aqb0 aq1 aqb1 aq2 aqb2 aq3 aqb3 WLEN WL2EN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7 WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15
+ VDDH VDDP VSS rowdec

* cell array
xarr BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7 WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15
+ VDDA VSS array

* precharge and write drivers
xcol0 BL0 PREB W0EN W1EN dq0 dqb0 VDDP VSS column
xcol1 BL1 PREB W0EN W1EN dq1 dqb1 VDDP VSS column
xcol2 BL2 PREB W0EN W1EN dq2 dqb2 VDDP VSS column
xcol3 BL3 PREB W0EN W1EN dq3 dqb3 VDDP VSS column
xcol4 BL4 PREB W0EN W1EN dq4 dqb4 VDDP VSS column
xcol5 BL5 PREB W0EN W1EN dq5 dqb5 VDDP VSS column
xcol6 BL6 PREB W0EN W1EN dq6 dqb6 VDDP VSS column
xcol7 BL7 PREB W0EN W1EN dq7 dqb7 VDDP VSS column
xcol8 BL8 PREB W0EN W1EN dq8 dqb8 VDDP VSS column
xcol9 BL9 PREB W0EN W1EN dq9 dqb9 VDDP VSS column
xcol10 BL10 PREB W0EN W1EN dq10 dqb10 VDDP VSS column
xcol11 BL11 PREB W0EN W1EN dq11 dqb11 VDDP VSS column
xcol12 BL12 PREB W0EN W1EN dq12 dqb12 VDDP VSS column
xcol13 BL13 PREB W0EN W1EN dq13 dqb13 VDDP VSS column
xcol14 BL14 PREB W0EN W1EN dq14 dqb14 VDDP VSS column
xcol15 BL15 PREB W0EN W1EN dq15 dqb15 VDDP VSS column

* sense amplifiers and output latches
xsa0 BL0 VREF PREB SAE Q0 so0 VDDP VSS senseamp
xsa1 BL1 VREF PREB SAE Q1 so1 VDDP VSS senseamp
xsa2 BL2 VREF PREB SAE Q2 so2 VDDP VSS senseamp
xsa3 BL3 VREF PREB SAE Q3 so3 VDDP VSS senseamp
xsa4 BL4 VREF PREB SAE Q4 so4 VDDP VSS senseamp
xsa5 BL5 VREF PREB SAE Q5 so5 VDDP VSS senseamp
xsa6 BL6 VREF PREB SAE Q6 so6 VDDP VSS senseamp
xsa7 BL7 VREF PREB SAE Q7 so7 VDDP VSS senseamp
xsa8 BL8 VREF PREB SAE Q8 so8 VDDP VSS senseamp
xsa9 BL9 VREF PREB SAE Q9 so9 VDDP VSS senseamp
xsa10 BL10 VREF PREB SAE Q10 so10 VDDP VSS senseamp
xsa11 BL11 VREF PREB SAE Q11 so11 VDDP VSS senseamp
xsa12 BL12 VREF PREB SAE Q12 so12 VDDP VSS senseamp
xsa13 BL13 VREF PREB SAE Q13 so13 VDDP VSS senseamp
xsa14 BL14 VREF PREB SAE Q14 so14 VDDP VSS senseamp
xsa15 BL15 VREF PREB SAE Q15 so15 VDDP VSS senseamp

* reference
xref VREF REFEN VDDV VSS vref

* standby header
* VDDH feeds the drivers whose outputs rest low in standby: the word lines, PREB, SAE, RWL and the
* access and enable lines. Their inputs come from gates on VDD that rest high, so each gated
* output is held low by its own NMOS while the rail sags.
xhdr REFEN VDDH VDDP VSS header

* estimated wire loads of the control lines
* Lengths: clock about 80 um across the flops, the column controls and VREF about 55 um
* across 17 columns, the enables about 45 um along the decoder, at about 0.1 fF/um on Metal2.
xwclk CLKI VSS cparasitic c=8f
xwclkb CLKB VSS cparasitic c=8f
xwpreb PREB VSS cparasitic c=6f
xwsae SAE VSS cparasitic c=6f
xww0 W0EN VSS cparasitic c=6f
xww1 W1EN VSS cparasitic c=6f
xwvref VREF VSS cparasitic c=6f
xwwl WLEN VSS cparasitic c=5f
xwwl2 WL2EN VSS cparasitic c=5f
* VDDH runs along the decoder and the timing block, about 100 um
xwvddh VDDH VSS cparasitic c=10f

.ends

.subckt wispram CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ TRIM0 TRIM1 TRIM2 REFEN VDD VSS
xcore CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ TRIM0 TRIM1 TRIM2 REFEN VDD VDD VDD VDD VSS wispram_core
.ends
