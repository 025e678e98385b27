* wispram bank: array, column slices, sense amplifiers and word-line drivers, abutted as drawn

.subckt bank WLEN WL2EN LOW0 LOW1 LOW2 LOW3 HIGH0 HIGH1 HIGH2 HIGH3 PREB W0EN W1EN SAE VREF D0 D1 D2
+ D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 DB9 DB10 DB11
+ DB12 DB13 DB14 DB15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SO0 SO1 SO2 SO3 SO4 SO5
+ SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15 VDDH VDD VSS

* array
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 WL0 WL1 WL2 WL3 WL4 WL5
+ WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7
+ WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15 VDD VSS array

* word-line drivers, row r on LOW(r % 4) and HIGH(r / 4)
xrow0 WLEN WL2EN LOW0 HIGH0 WL0 WL2_0 VDDH VDD VSS wlrow
xrow1 WLEN WL2EN LOW1 HIGH0 WL1 WL2_1 VDDH VDD VSS wlrow
xrow2 WLEN WL2EN LOW2 HIGH0 WL2 WL2_2 VDDH VDD VSS wlrow
xrow3 WLEN WL2EN LOW3 HIGH0 WL3 WL2_3 VDDH VDD VSS wlrow
xrow4 WLEN WL2EN LOW0 HIGH1 WL4 WL2_4 VDDH VDD VSS wlrow
xrow5 WLEN WL2EN LOW1 HIGH1 WL5 WL2_5 VDDH VDD VSS wlrow
xrow6 WLEN WL2EN LOW2 HIGH1 WL6 WL2_6 VDDH VDD VSS wlrow
xrow7 WLEN WL2EN LOW3 HIGH1 WL7 WL2_7 VDDH VDD VSS wlrow
xrow8 WLEN WL2EN LOW0 HIGH2 WL8 WL2_8 VDDH VDD VSS wlrow
xrow9 WLEN WL2EN LOW1 HIGH2 WL9 WL2_9 VDDH VDD VSS wlrow
xrow10 WLEN WL2EN LOW2 HIGH2 WL10 WL2_10 VDDH VDD VSS wlrow
xrow11 WLEN WL2EN LOW3 HIGH2 WL11 WL2_11 VDDH VDD VSS wlrow
xrow12 WLEN WL2EN LOW0 HIGH3 WL12 WL2_12 VDDH VDD VSS wlrow
xrow13 WLEN WL2EN LOW1 HIGH3 WL13 WL2_13 VDDH VDD VSS wlrow
xrow14 WLEN WL2EN LOW2 HIGH3 WL14 WL2_14 VDDH VDD VSS wlrow
xrow15 WLEN WL2EN LOW3 HIGH3 WL15 WL2_15 VDDH VDD VSS wlrow

* column slices
xcolumn0 BL0 PREB W0EN W1EN D0 DB0 VDD VSS column
xcolumn1 BL1 PREB W0EN W1EN D1 DB1 VDD VSS column
xcolumn2 BL2 PREB W0EN W1EN D2 DB2 VDD VSS column
xcolumn3 BL3 PREB W0EN W1EN D3 DB3 VDD VSS column
xcolumn4 BL4 PREB W0EN W1EN D4 DB4 VDD VSS column
xcolumn5 BL5 PREB W0EN W1EN D5 DB5 VDD VSS column
xcolumn6 BL6 PREB W0EN W1EN D6 DB6 VDD VSS column
xcolumn7 BL7 PREB W0EN W1EN D7 DB7 VDD VSS column
xcolumn8 BL8 PREB W0EN W1EN D8 DB8 VDD VSS column
xcolumn9 BL9 PREB W0EN W1EN D9 DB9 VDD VSS column
xcolumn10 BL10 PREB W0EN W1EN D10 DB10 VDD VSS column
xcolumn11 BL11 PREB W0EN W1EN D11 DB11 VDD VSS column
xcolumn12 BL12 PREB W0EN W1EN D12 DB12 VDD VSS column
xcolumn13 BL13 PREB W0EN W1EN D13 DB13 VDD VSS column
xcolumn14 BL14 PREB W0EN W1EN D14 DB14 VDD VSS column
xcolumn15 BL15 PREB W0EN W1EN D15 DB15 VDD VSS column

* sense amplifiers, even columns in the upper row and odd columns in the lower
xsense0 BL0 VREF PREB SAE Q0 SO0 VDD VSS senseamp
xsense1 BL1 VREF PREB SAE Q1 SO1 VDD VSS senseamp
xsense2 BL2 VREF PREB SAE Q2 SO2 VDD VSS senseamp
xsense3 BL3 VREF PREB SAE Q3 SO3 VDD VSS senseamp
xsense4 BL4 VREF PREB SAE Q4 SO4 VDD VSS senseamp
xsense5 BL5 VREF PREB SAE Q5 SO5 VDD VSS senseamp
xsense6 BL6 VREF PREB SAE Q6 SO6 VDD VSS senseamp
xsense7 BL7 VREF PREB SAE Q7 SO7 VDD VSS senseamp
xsense8 BL8 VREF PREB SAE Q8 SO8 VDD VSS senseamp
xsense9 BL9 VREF PREB SAE Q9 SO9 VDD VSS senseamp
xsense10 BL10 VREF PREB SAE Q10 SO10 VDD VSS senseamp
xsense11 BL11 VREF PREB SAE Q11 SO11 VDD VSS senseamp
xsense12 BL12 VREF PREB SAE Q12 SO12 VDD VSS senseamp
xsense13 BL13 VREF PREB SAE Q13 SO13 VDD VSS senseamp
xsense14 BL14 VREF PREB SAE Q14 SO14 VDD VSS senseamp
xsense15 BL15 VREF PREB SAE Q15 SO15 VDD VSS senseamp

.ends bank
