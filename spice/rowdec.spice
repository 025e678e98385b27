* wispram row decoder: two 2-to-4 predecoders, then one wlrow per row (NAND3 and driver for WL and for WL2)

.subckt rowdec A0 A0B A1 A1B A2 A2B A3 A3B WLEN WL2EN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7
+ WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15
+ VDDH VDD VSS

* predecoder A1:A0
xlow0_nand A0B A1B low0_b VDD VSS nand2
xlow1_nand A0 A1B low1_b VDD VSS nand2
xlow2_nand A0B A1 low2_b VDD VSS nand2
xlow3_nand A0 A1 low3_b VDD VSS nand2
xlow0_drv low0_b low0 VDD VSS pdrv
xlow1_drv low1_b low1 VDD VSS pdrv
xlow2_drv low2_b low2 VDD VSS pdrv
xlow3_drv low3_b low3 VDD VSS pdrv

* predecoder A3:A2
xhigh0_nand A2B A3B high0_b VDD VSS nand2
xhigh1_nand A2 A3B high1_b VDD VSS nand2
xhigh2_nand A2B A3 high2_b VDD VSS nand2
xhigh3_nand A2 A3 high3_b VDD VSS nand2
xhigh0_drv high0_b high0 VDD VSS pdrv
xhigh1_drv high1_b high1 VDD VSS pdrv
xhigh2_drv high2_b high2 VDD VSS pdrv
xhigh3_drv high3_b high3 VDD VSS pdrv

* wire along the decoder, about 50 um of Metal2 each
xwire_low0 low0 VSS cparasitic c=5f
xwire_low1 low1 VSS cparasitic c=5f
xwire_low2 low2 VSS cparasitic c=5f
xwire_low3 low3 VSS cparasitic c=5f
xwire_high0 high0 VSS cparasitic c=5f
xwire_high1 high1 VSS cparasitic c=5f
xwire_high2 high2 VSS cparasitic c=5f
xwire_high3 high3 VSS cparasitic c=5f

* rows 0 to 3
xrow0 WLEN WL2EN low0 high0 WL0 WL2_0 VDDH VDD VSS wlrow
xrow1 WLEN WL2EN low1 high0 WL1 WL2_1 VDDH VDD VSS wlrow
xrow2 WLEN WL2EN low2 high0 WL2 WL2_2 VDDH VDD VSS wlrow
xrow3 WLEN WL2EN low3 high0 WL3 WL2_3 VDDH VDD VSS wlrow

* rows 4 to 7
xrow4 WLEN WL2EN low0 high1 WL4 WL2_4 VDDH VDD VSS wlrow
xrow5 WLEN WL2EN low1 high1 WL5 WL2_5 VDDH VDD VSS wlrow
xrow6 WLEN WL2EN low2 high1 WL6 WL2_6 VDDH VDD VSS wlrow
xrow7 WLEN WL2EN low3 high1 WL7 WL2_7 VDDH VDD VSS wlrow

* rows 8 to 11
xrow8 WLEN WL2EN low0 high2 WL8 WL2_8 VDDH VDD VSS wlrow
xrow9 WLEN WL2EN low1 high2 WL9 WL2_9 VDDH VDD VSS wlrow
xrow10 WLEN WL2EN low2 high2 WL10 WL2_10 VDDH VDD VSS wlrow
xrow11 WLEN WL2EN low3 high2 WL11 WL2_11 VDDH VDD VSS wlrow

* rows 12 to 15
xrow12 WLEN WL2EN low0 high3 WL12 WL2_12 VDDH VDD VSS wlrow
xrow13 WLEN WL2EN low1 high3 WL13 WL2_13 VDDH VDD VSS wlrow
xrow14 WLEN WL2EN low2 high3 WL14 WL2_14 VDDH VDD VSS wlrow
xrow15 WLEN WL2EN low3 high3 WL15 WL2_15 VDDH VDD VSS wlrow

.ends rowdec
