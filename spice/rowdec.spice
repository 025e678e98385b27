* wispram row decoder: two 2-to-4 predecoders, then a NAND3 and driver per word line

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
xwire_wlen WLEN VSS cparasitic c=5f
xwire_wl2en WL2EN VSS cparasitic c=5f

* rows 0 to 3
xrow0_nand WLEN low0 high0 wl_b0 VDD VSS nand3
xrow0_drv wl_b0 WL0 VDDH VSS wldrv
xrow0_nand2 WL2EN low0 high0 wl2_b0 VDD VSS nand3
xrow0_drv2 wl2_b0 WL2_0 VDDH VSS wldrv

xrow1_nand WLEN low1 high0 wl_b1 VDD VSS nand3
xrow1_drv wl_b1 WL1 VDDH VSS wldrv
xrow1_nand2 WL2EN low1 high0 wl2_b1 VDD VSS nand3
xrow1_drv2 wl2_b1 WL2_1 VDDH VSS wldrv

xrow2_nand WLEN low2 high0 wl_b2 VDD VSS nand3
xrow2_drv wl_b2 WL2 VDDH VSS wldrv
xrow2_nand2 WL2EN low2 high0 wl2_b2 VDD VSS nand3
xrow2_drv2 wl2_b2 WL2_2 VDDH VSS wldrv

xrow3_nand WLEN low3 high0 wl_b3 VDD VSS nand3
xrow3_drv wl_b3 WL3 VDDH VSS wldrv
xrow3_nand2 WL2EN low3 high0 wl2_b3 VDD VSS nand3
xrow3_drv2 wl2_b3 WL2_3 VDDH VSS wldrv

* rows 4 to 7
xrow4_nand WLEN low0 high1 wl_b4 VDD VSS nand3
xrow4_drv wl_b4 WL4 VDDH VSS wldrv
xrow4_nand2 WL2EN low0 high1 wl2_b4 VDD VSS nand3
xrow4_drv2 wl2_b4 WL2_4 VDDH VSS wldrv

xrow5_nand WLEN low1 high1 wl_b5 VDD VSS nand3
xrow5_drv wl_b5 WL5 VDDH VSS wldrv
xrow5_nand2 WL2EN low1 high1 wl2_b5 VDD VSS nand3
xrow5_drv2 wl2_b5 WL2_5 VDDH VSS wldrv

xrow6_nand WLEN low2 high1 wl_b6 VDD VSS nand3
xrow6_drv wl_b6 WL6 VDDH VSS wldrv
xrow6_nand2 WL2EN low2 high1 wl2_b6 VDD VSS nand3
xrow6_drv2 wl2_b6 WL2_6 VDDH VSS wldrv

xrow7_nand WLEN low3 high1 wl_b7 VDD VSS nand3
xrow7_drv wl_b7 WL7 VDDH VSS wldrv
xrow7_nand2 WL2EN low3 high1 wl2_b7 VDD VSS nand3
xrow7_drv2 wl2_b7 WL2_7 VDDH VSS wldrv

* rows 8 to 11
xrow8_nand WLEN low0 high2 wl_b8 VDD VSS nand3
xrow8_drv wl_b8 WL8 VDDH VSS wldrv
xrow8_nand2 WL2EN low0 high2 wl2_b8 VDD VSS nand3
xrow8_drv2 wl2_b8 WL2_8 VDDH VSS wldrv

xrow9_nand WLEN low1 high2 wl_b9 VDD VSS nand3
xrow9_drv wl_b9 WL9 VDDH VSS wldrv
xrow9_nand2 WL2EN low1 high2 wl2_b9 VDD VSS nand3
xrow9_drv2 wl2_b9 WL2_9 VDDH VSS wldrv

xrow10_nand WLEN low2 high2 wl_b10 VDD VSS nand3
xrow10_drv wl_b10 WL10 VDDH VSS wldrv
xrow10_nand2 WL2EN low2 high2 wl2_b10 VDD VSS nand3
xrow10_drv2 wl2_b10 WL2_10 VDDH VSS wldrv

xrow11_nand WLEN low3 high2 wl_b11 VDD VSS nand3
xrow11_drv wl_b11 WL11 VDDH VSS wldrv
xrow11_nand2 WL2EN low3 high2 wl2_b11 VDD VSS nand3
xrow11_drv2 wl2_b11 WL2_11 VDDH VSS wldrv

* rows 12 to 15
xrow12_nand WLEN low0 high3 wl_b12 VDD VSS nand3
xrow12_drv wl_b12 WL12 VDDH VSS wldrv
xrow12_nand2 WL2EN low0 high3 wl2_b12 VDD VSS nand3
xrow12_drv2 wl2_b12 WL2_12 VDDH VSS wldrv

xrow13_nand WLEN low1 high3 wl_b13 VDD VSS nand3
xrow13_drv wl_b13 WL13 VDDH VSS wldrv
xrow13_nand2 WL2EN low1 high3 wl2_b13 VDD VSS nand3
xrow13_drv2 wl2_b13 WL2_13 VDDH VSS wldrv

xrow14_nand WLEN low2 high3 wl_b14 VDD VSS nand3
xrow14_drv wl_b14 WL14 VDDH VSS wldrv
xrow14_nand2 WL2EN low2 high3 wl2_b14 VDD VSS nand3
xrow14_drv2 wl2_b14 WL2_14 VDDH VSS wldrv

xrow15_nand WLEN low3 high3 wl_b15 VDD VSS nand3
xrow15_drv wl_b15 WL15 VDDH VSS wldrv
xrow15_nand2 WL2EN low3 high3 wl2_b15 VDD VSS nand3
xrow15_drv2 wl2_b15 WL2_15 VDDH VSS wldrv

.ends rowdec
