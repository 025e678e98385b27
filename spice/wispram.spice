* wispram top level

* wispram_core brings out one supply a block, so that standby current and energy can be read by
* block: array, replica, flops and clock, decoder and word-line drivers, columns, amplifiers and
* output latches, timing, reference. The macro ties them together.
.subckt wispram_core CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ TRIM0 TRIM1 TRIM2 REFEN VDDA VDDR VDDF VDDD VDDC VDDS VDDT VDDV VSS

* input flops
xfce CE CLKI CLKB ceq ceqb VDDF VSS dff
xfwe WE CLKI CLKB weq weqb VDDF VSS dff
xfa0 A0 CLKI CLKB aq0 aqb0 VDDF VSS dff
xfa1 A1 CLKI CLKB aq1 aqb1 VDDF VSS dff
xfa2 A2 CLKI CLKB aq2 aqb2 VDDF VSS dff
xfa3 A3 CLKI CLKB aq3 aqb3 VDDF VSS dff
xfd0 D0 CLKI CLKB dq0 dqb0 VDDF VSS dff
xfd1 D1 CLKI CLKB dq1 dqb1 VDDF VSS dff
xfd2 D2 CLKI CLKB dq2 dqb2 VDDF VSS dff
xfd3 D3 CLKI CLKB dq3 dqb3 VDDF VSS dff
xfd4 D4 CLKI CLKB dq4 dqb4 VDDF VSS dff
xfd5 D5 CLKI CLKB dq5 dqb5 VDDF VSS dff
xfd6 D6 CLKI CLKB dq6 dqb6 VDDF VSS dff
xfd7 D7 CLKI CLKB dq7 dqb7 VDDF VSS dff
xfd8 D8 CLKI CLKB dq8 dqb8 VDDF VSS dff
xfd9 D9 CLKI CLKB dq9 dqb9 VDDF VSS dff
xfd10 D10 CLKI CLKB dq10 dqb10 VDDF VSS dff
xfd11 D11 CLKI CLKB dq11 dqb11 VDDF VSS dff
xfd12 D12 CLKI CLKB dq12 dqb12 VDDF VSS dff
xfd13 D13 CLKI CLKB dq13 dqb13 VDDF VSS dff
xfd14 D14 CLKI CLKB dq14 dqb14 VDDF VSS dff
xfd15 D15 CLKI CLKB dq15 dqb15 VDDF VSS dff

* timing and replica column
xtim CLK ceq weq weqb TRIM0 TRIM1 TRIM2 VREF RBL RWL CLKI CLKB PREB WLEN WL2EN W0EN W1EN SAE VDDF VDDHT VDDT VSS timing
xrep RBL RWL VDDR VSS replica

* row decoder
xdec aq0 aqb0 aq1 aqb1 aq2 aqb2 aq3 aqb3 WLEN WL2EN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7 WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15
+ VDDHD VDDD VSS rowdec

* cell array
xarr BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7 WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15
+ VDDA VSS array

* precharge and write drivers
xcol0 BL0 PREB W0EN W1EN dq0 dqb0 VDDC VSS column
xcol1 BL1 PREB W0EN W1EN dq1 dqb1 VDDC VSS column
xcol2 BL2 PREB W0EN W1EN dq2 dqb2 VDDC VSS column
xcol3 BL3 PREB W0EN W1EN dq3 dqb3 VDDC VSS column
xcol4 BL4 PREB W0EN W1EN dq4 dqb4 VDDC VSS column
xcol5 BL5 PREB W0EN W1EN dq5 dqb5 VDDC VSS column
xcol6 BL6 PREB W0EN W1EN dq6 dqb6 VDDC VSS column
xcol7 BL7 PREB W0EN W1EN dq7 dqb7 VDDC VSS column
xcol8 BL8 PREB W0EN W1EN dq8 dqb8 VDDC VSS column
xcol9 BL9 PREB W0EN W1EN dq9 dqb9 VDDC VSS column
xcol10 BL10 PREB W0EN W1EN dq10 dqb10 VDDC VSS column
xcol11 BL11 PREB W0EN W1EN dq11 dqb11 VDDC VSS column
xcol12 BL12 PREB W0EN W1EN dq12 dqb12 VDDC VSS column
xcol13 BL13 PREB W0EN W1EN dq13 dqb13 VDDC VSS column
xcol14 BL14 PREB W0EN W1EN dq14 dqb14 VDDC VSS column
xcol15 BL15 PREB W0EN W1EN dq15 dqb15 VDDC VSS column

* sense amplifiers and output latches
xsa0 BL0 VREF PREB SAE Q0 so0 VDDS VSS senseamp
xsa1 BL1 VREF PREB SAE Q1 so1 VDDS VSS senseamp
xsa2 BL2 VREF PREB SAE Q2 so2 VDDS VSS senseamp
xsa3 BL3 VREF PREB SAE Q3 so3 VDDS VSS senseamp
xsa4 BL4 VREF PREB SAE Q4 so4 VDDS VSS senseamp
xsa5 BL5 VREF PREB SAE Q5 so5 VDDS VSS senseamp
xsa6 BL6 VREF PREB SAE Q6 so6 VDDS VSS senseamp
xsa7 BL7 VREF PREB SAE Q7 so7 VDDS VSS senseamp
xsa8 BL8 VREF PREB SAE Q8 so8 VDDS VSS senseamp
xsa9 BL9 VREF PREB SAE Q9 so9 VDDS VSS senseamp
xsa10 BL10 VREF PREB SAE Q10 so10 VDDS VSS senseamp
xsa11 BL11 VREF PREB SAE Q11 so11 VDDS VSS senseamp
xsa12 BL12 VREF PREB SAE Q12 so12 VDDS VSS senseamp
xsa13 BL13 VREF PREB SAE Q13 so13 VDDS VSS senseamp
xsa14 BL14 VREF PREB SAE Q14 so14 VDDS VSS senseamp
xsa15 BL15 VREF PREB SAE Q15 so15 VDDS VSS senseamp

* reference
xref VREF REFEN VDDV VSS vref

* standby headers
* VDDHD feeds the word-line drivers and VDDHT the timing block's drivers whose outputs rest low
* in standby: PREB, SAE, RWL and the access and enable lines. Their inputs come from gates that
* rest high, so each gated output is held low by its own NMOS while the rail sags. Each rail has
* a header of its own, so that the energy of each block is drawn from its own supply.
* timing: three 20u units, which hold VDDHT within 50 mV of VDD while PREB rises at slow
xhdrt0 REFEN VDDHT VDDT VSS header
xhdrt1 REFEN VDDHT VDDT VSS header
xhdrt2 REFEN VDDHT VDDT VSS header
* word lines: two units for one word-line driver at a time
xhdrd0 REFEN VDDHD VDDD VSS header
xhdrd1 REFEN VDDHD VDDD VSS header

* estimated wire loads of the control lines
* The clock runs about 80 um across the flops, at about 0.1 fF/um on Metal2. PREB, SAE,
* VREF, W0EN and W1EN cross the drawn column and amplifier slices, and WLEN and WL2EN the
* drawn word-line rows, whose extraction carries them.
xwclk CLKI VSS cparasitic c=8f
xwclkb CLKB VSS cparasitic c=8f
* VDDHD runs along the decoder and VDDHT along the timing block, about 50 um each
xwvddhd VDDHD VSS cparasitic c=5f
xwvddht VDDHT VSS cparasitic c=5f

.ends

.subckt wispram CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ TRIM0 TRIM1 TRIM2 REFEN VDD VSS
xcore CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ TRIM0 TRIM1 TRIM2 REFEN VDD VDD VDD VDD VDD VDD VDD VDD VSS wispram_core
.ends
