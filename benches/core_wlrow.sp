word-line row: extracted wlrow driving WL0 and WL2_0 of the extracted array

* LOW and HIGH are high, so WLEN alone opens and closes WL0. WL2EN stays low and its driver holds
* WL2_0 down. VDDH is tied to VDD, as when the standby header is on.
* The extraction is capacitance only, so WL0 at the driver and at the far end of the row are one node.

vdd vdd 0 {vdd}

xrow wlen 0 vdd vdd wl0 wl2_0 vdd vdd 0 wlrow

xdut vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wl2_0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd 0 array

* an ideal 100 ps enable edge each way
vwlen wlen 0 pwl(0 0 0.7n 0 0.8n {vdd} 1.8n {vdd} 1.9n 0)

* every cell, a checkerboard from Q = 0 at r0c0
.ic v(xdut.xr0c0.q)=0 v(xdut.xr0c0.qb)={vdd} v(xdut.xr0c1.q)={vdd} v(xdut.xr0c1.qb)=0 v(xdut.xr0c2.q)=0 v(xdut.xr0c2.qb)={vdd} v(xdut.xr0c3.q)={vdd} v(xdut.xr0c3.qb)=0
+ v(xdut.xr0c4.q)=0 v(xdut.xr0c4.qb)={vdd} v(xdut.xr0c5.q)={vdd} v(xdut.xr0c5.qb)=0 v(xdut.xr0c6.q)=0 v(xdut.xr0c6.qb)={vdd} v(xdut.xr0c7.q)={vdd} v(xdut.xr0c7.qb)=0
+ v(xdut.xr0c8.q)=0 v(xdut.xr0c8.qb)={vdd} v(xdut.xr0c9.q)={vdd} v(xdut.xr0c9.qb)=0 v(xdut.xr0c10.q)=0 v(xdut.xr0c10.qb)={vdd} v(xdut.xr0c11.q)={vdd} v(xdut.xr0c11.qb)=0
+ v(xdut.xr0c12.q)=0 v(xdut.xr0c12.qb)={vdd} v(xdut.xr0c13.q)={vdd} v(xdut.xr0c13.qb)=0 v(xdut.xr0c14.q)=0 v(xdut.xr0c14.qb)={vdd} v(xdut.xr0c15.q)={vdd} v(xdut.xr0c15.qb)=0
.ic v(xdut.xr1c0.q)={vdd} v(xdut.xr1c0.qb)=0 v(xdut.xr1c1.q)=0 v(xdut.xr1c1.qb)={vdd} v(xdut.xr1c2.q)={vdd} v(xdut.xr1c2.qb)=0 v(xdut.xr1c3.q)=0 v(xdut.xr1c3.qb)={vdd}
+ v(xdut.xr1c4.q)={vdd} v(xdut.xr1c4.qb)=0 v(xdut.xr1c5.q)=0 v(xdut.xr1c5.qb)={vdd} v(xdut.xr1c6.q)={vdd} v(xdut.xr1c6.qb)=0 v(xdut.xr1c7.q)=0 v(xdut.xr1c7.qb)={vdd}
+ v(xdut.xr1c8.q)={vdd} v(xdut.xr1c8.qb)=0 v(xdut.xr1c9.q)=0 v(xdut.xr1c9.qb)={vdd} v(xdut.xr1c10.q)={vdd} v(xdut.xr1c10.qb)=0 v(xdut.xr1c11.q)=0 v(xdut.xr1c11.qb)={vdd}
+ v(xdut.xr1c12.q)={vdd} v(xdut.xr1c12.qb)=0 v(xdut.xr1c13.q)=0 v(xdut.xr1c13.qb)={vdd} v(xdut.xr1c14.q)={vdd} v(xdut.xr1c14.qb)=0 v(xdut.xr1c15.q)=0 v(xdut.xr1c15.qb)={vdd}
.ic v(xdut.xr2c0.q)=0 v(xdut.xr2c0.qb)={vdd} v(xdut.xr2c1.q)={vdd} v(xdut.xr2c1.qb)=0 v(xdut.xr2c2.q)=0 v(xdut.xr2c2.qb)={vdd} v(xdut.xr2c3.q)={vdd} v(xdut.xr2c3.qb)=0
+ v(xdut.xr2c4.q)=0 v(xdut.xr2c4.qb)={vdd} v(xdut.xr2c5.q)={vdd} v(xdut.xr2c5.qb)=0 v(xdut.xr2c6.q)=0 v(xdut.xr2c6.qb)={vdd} v(xdut.xr2c7.q)={vdd} v(xdut.xr2c7.qb)=0
+ v(xdut.xr2c8.q)=0 v(xdut.xr2c8.qb)={vdd} v(xdut.xr2c9.q)={vdd} v(xdut.xr2c9.qb)=0 v(xdut.xr2c10.q)=0 v(xdut.xr2c10.qb)={vdd} v(xdut.xr2c11.q)={vdd} v(xdut.xr2c11.qb)=0
+ v(xdut.xr2c12.q)=0 v(xdut.xr2c12.qb)={vdd} v(xdut.xr2c13.q)={vdd} v(xdut.xr2c13.qb)=0 v(xdut.xr2c14.q)=0 v(xdut.xr2c14.qb)={vdd} v(xdut.xr2c15.q)={vdd} v(xdut.xr2c15.qb)=0
.ic v(xdut.xr3c0.q)={vdd} v(xdut.xr3c0.qb)=0 v(xdut.xr3c1.q)=0 v(xdut.xr3c1.qb)={vdd} v(xdut.xr3c2.q)={vdd} v(xdut.xr3c2.qb)=0 v(xdut.xr3c3.q)=0 v(xdut.xr3c3.qb)={vdd}
+ v(xdut.xr3c4.q)={vdd} v(xdut.xr3c4.qb)=0 v(xdut.xr3c5.q)=0 v(xdut.xr3c5.qb)={vdd} v(xdut.xr3c6.q)={vdd} v(xdut.xr3c6.qb)=0 v(xdut.xr3c7.q)=0 v(xdut.xr3c7.qb)={vdd}
+ v(xdut.xr3c8.q)={vdd} v(xdut.xr3c8.qb)=0 v(xdut.xr3c9.q)=0 v(xdut.xr3c9.qb)={vdd} v(xdut.xr3c10.q)={vdd} v(xdut.xr3c10.qb)=0 v(xdut.xr3c11.q)=0 v(xdut.xr3c11.qb)={vdd}
+ v(xdut.xr3c12.q)={vdd} v(xdut.xr3c12.qb)=0 v(xdut.xr3c13.q)=0 v(xdut.xr3c13.qb)={vdd} v(xdut.xr3c14.q)={vdd} v(xdut.xr3c14.qb)=0 v(xdut.xr3c15.q)=0 v(xdut.xr3c15.qb)={vdd}
.ic v(xdut.xr4c0.q)=0 v(xdut.xr4c0.qb)={vdd} v(xdut.xr4c1.q)={vdd} v(xdut.xr4c1.qb)=0 v(xdut.xr4c2.q)=0 v(xdut.xr4c2.qb)={vdd} v(xdut.xr4c3.q)={vdd} v(xdut.xr4c3.qb)=0
+ v(xdut.xr4c4.q)=0 v(xdut.xr4c4.qb)={vdd} v(xdut.xr4c5.q)={vdd} v(xdut.xr4c5.qb)=0 v(xdut.xr4c6.q)=0 v(xdut.xr4c6.qb)={vdd} v(xdut.xr4c7.q)={vdd} v(xdut.xr4c7.qb)=0
+ v(xdut.xr4c8.q)=0 v(xdut.xr4c8.qb)={vdd} v(xdut.xr4c9.q)={vdd} v(xdut.xr4c9.qb)=0 v(xdut.xr4c10.q)=0 v(xdut.xr4c10.qb)={vdd} v(xdut.xr4c11.q)={vdd} v(xdut.xr4c11.qb)=0
+ v(xdut.xr4c12.q)=0 v(xdut.xr4c12.qb)={vdd} v(xdut.xr4c13.q)={vdd} v(xdut.xr4c13.qb)=0 v(xdut.xr4c14.q)=0 v(xdut.xr4c14.qb)={vdd} v(xdut.xr4c15.q)={vdd} v(xdut.xr4c15.qb)=0
.ic v(xdut.xr5c0.q)={vdd} v(xdut.xr5c0.qb)=0 v(xdut.xr5c1.q)=0 v(xdut.xr5c1.qb)={vdd} v(xdut.xr5c2.q)={vdd} v(xdut.xr5c2.qb)=0 v(xdut.xr5c3.q)=0 v(xdut.xr5c3.qb)={vdd}
+ v(xdut.xr5c4.q)={vdd} v(xdut.xr5c4.qb)=0 v(xdut.xr5c5.q)=0 v(xdut.xr5c5.qb)={vdd} v(xdut.xr5c6.q)={vdd} v(xdut.xr5c6.qb)=0 v(xdut.xr5c7.q)=0 v(xdut.xr5c7.qb)={vdd}
+ v(xdut.xr5c8.q)={vdd} v(xdut.xr5c8.qb)=0 v(xdut.xr5c9.q)=0 v(xdut.xr5c9.qb)={vdd} v(xdut.xr5c10.q)={vdd} v(xdut.xr5c10.qb)=0 v(xdut.xr5c11.q)=0 v(xdut.xr5c11.qb)={vdd}
+ v(xdut.xr5c12.q)={vdd} v(xdut.xr5c12.qb)=0 v(xdut.xr5c13.q)=0 v(xdut.xr5c13.qb)={vdd} v(xdut.xr5c14.q)={vdd} v(xdut.xr5c14.qb)=0 v(xdut.xr5c15.q)=0 v(xdut.xr5c15.qb)={vdd}
.ic v(xdut.xr6c0.q)=0 v(xdut.xr6c0.qb)={vdd} v(xdut.xr6c1.q)={vdd} v(xdut.xr6c1.qb)=0 v(xdut.xr6c2.q)=0 v(xdut.xr6c2.qb)={vdd} v(xdut.xr6c3.q)={vdd} v(xdut.xr6c3.qb)=0
+ v(xdut.xr6c4.q)=0 v(xdut.xr6c4.qb)={vdd} v(xdut.xr6c5.q)={vdd} v(xdut.xr6c5.qb)=0 v(xdut.xr6c6.q)=0 v(xdut.xr6c6.qb)={vdd} v(xdut.xr6c7.q)={vdd} v(xdut.xr6c7.qb)=0
+ v(xdut.xr6c8.q)=0 v(xdut.xr6c8.qb)={vdd} v(xdut.xr6c9.q)={vdd} v(xdut.xr6c9.qb)=0 v(xdut.xr6c10.q)=0 v(xdut.xr6c10.qb)={vdd} v(xdut.xr6c11.q)={vdd} v(xdut.xr6c11.qb)=0
+ v(xdut.xr6c12.q)=0 v(xdut.xr6c12.qb)={vdd} v(xdut.xr6c13.q)={vdd} v(xdut.xr6c13.qb)=0 v(xdut.xr6c14.q)=0 v(xdut.xr6c14.qb)={vdd} v(xdut.xr6c15.q)={vdd} v(xdut.xr6c15.qb)=0
.ic v(xdut.xr7c0.q)={vdd} v(xdut.xr7c0.qb)=0 v(xdut.xr7c1.q)=0 v(xdut.xr7c1.qb)={vdd} v(xdut.xr7c2.q)={vdd} v(xdut.xr7c2.qb)=0 v(xdut.xr7c3.q)=0 v(xdut.xr7c3.qb)={vdd}
+ v(xdut.xr7c4.q)={vdd} v(xdut.xr7c4.qb)=0 v(xdut.xr7c5.q)=0 v(xdut.xr7c5.qb)={vdd} v(xdut.xr7c6.q)={vdd} v(xdut.xr7c6.qb)=0 v(xdut.xr7c7.q)=0 v(xdut.xr7c7.qb)={vdd}
+ v(xdut.xr7c8.q)={vdd} v(xdut.xr7c8.qb)=0 v(xdut.xr7c9.q)=0 v(xdut.xr7c9.qb)={vdd} v(xdut.xr7c10.q)={vdd} v(xdut.xr7c10.qb)=0 v(xdut.xr7c11.q)=0 v(xdut.xr7c11.qb)={vdd}
+ v(xdut.xr7c12.q)={vdd} v(xdut.xr7c12.qb)=0 v(xdut.xr7c13.q)=0 v(xdut.xr7c13.qb)={vdd} v(xdut.xr7c14.q)={vdd} v(xdut.xr7c14.qb)=0 v(xdut.xr7c15.q)=0 v(xdut.xr7c15.qb)={vdd}
.ic v(xdut.xr8c0.q)=0 v(xdut.xr8c0.qb)={vdd} v(xdut.xr8c1.q)={vdd} v(xdut.xr8c1.qb)=0 v(xdut.xr8c2.q)=0 v(xdut.xr8c2.qb)={vdd} v(xdut.xr8c3.q)={vdd} v(xdut.xr8c3.qb)=0
+ v(xdut.xr8c4.q)=0 v(xdut.xr8c4.qb)={vdd} v(xdut.xr8c5.q)={vdd} v(xdut.xr8c5.qb)=0 v(xdut.xr8c6.q)=0 v(xdut.xr8c6.qb)={vdd} v(xdut.xr8c7.q)={vdd} v(xdut.xr8c7.qb)=0
+ v(xdut.xr8c8.q)=0 v(xdut.xr8c8.qb)={vdd} v(xdut.xr8c9.q)={vdd} v(xdut.xr8c9.qb)=0 v(xdut.xr8c10.q)=0 v(xdut.xr8c10.qb)={vdd} v(xdut.xr8c11.q)={vdd} v(xdut.xr8c11.qb)=0
+ v(xdut.xr8c12.q)=0 v(xdut.xr8c12.qb)={vdd} v(xdut.xr8c13.q)={vdd} v(xdut.xr8c13.qb)=0 v(xdut.xr8c14.q)=0 v(xdut.xr8c14.qb)={vdd} v(xdut.xr8c15.q)={vdd} v(xdut.xr8c15.qb)=0
.ic v(xdut.xr9c0.q)={vdd} v(xdut.xr9c0.qb)=0 v(xdut.xr9c1.q)=0 v(xdut.xr9c1.qb)={vdd} v(xdut.xr9c2.q)={vdd} v(xdut.xr9c2.qb)=0 v(xdut.xr9c3.q)=0 v(xdut.xr9c3.qb)={vdd}
+ v(xdut.xr9c4.q)={vdd} v(xdut.xr9c4.qb)=0 v(xdut.xr9c5.q)=0 v(xdut.xr9c5.qb)={vdd} v(xdut.xr9c6.q)={vdd} v(xdut.xr9c6.qb)=0 v(xdut.xr9c7.q)=0 v(xdut.xr9c7.qb)={vdd}
+ v(xdut.xr9c8.q)={vdd} v(xdut.xr9c8.qb)=0 v(xdut.xr9c9.q)=0 v(xdut.xr9c9.qb)={vdd} v(xdut.xr9c10.q)={vdd} v(xdut.xr9c10.qb)=0 v(xdut.xr9c11.q)=0 v(xdut.xr9c11.qb)={vdd}
+ v(xdut.xr9c12.q)={vdd} v(xdut.xr9c12.qb)=0 v(xdut.xr9c13.q)=0 v(xdut.xr9c13.qb)={vdd} v(xdut.xr9c14.q)={vdd} v(xdut.xr9c14.qb)=0 v(xdut.xr9c15.q)=0 v(xdut.xr9c15.qb)={vdd}
.ic v(xdut.xr10c0.q)=0 v(xdut.xr10c0.qb)={vdd} v(xdut.xr10c1.q)={vdd} v(xdut.xr10c1.qb)=0 v(xdut.xr10c2.q)=0 v(xdut.xr10c2.qb)={vdd} v(xdut.xr10c3.q)={vdd} v(xdut.xr10c3.qb)=0
+ v(xdut.xr10c4.q)=0 v(xdut.xr10c4.qb)={vdd} v(xdut.xr10c5.q)={vdd} v(xdut.xr10c5.qb)=0 v(xdut.xr10c6.q)=0 v(xdut.xr10c6.qb)={vdd} v(xdut.xr10c7.q)={vdd} v(xdut.xr10c7.qb)=0
+ v(xdut.xr10c8.q)=0 v(xdut.xr10c8.qb)={vdd} v(xdut.xr10c9.q)={vdd} v(xdut.xr10c9.qb)=0 v(xdut.xr10c10.q)=0 v(xdut.xr10c10.qb)={vdd} v(xdut.xr10c11.q)={vdd} v(xdut.xr10c11.qb)=0
+ v(xdut.xr10c12.q)=0 v(xdut.xr10c12.qb)={vdd} v(xdut.xr10c13.q)={vdd} v(xdut.xr10c13.qb)=0 v(xdut.xr10c14.q)=0 v(xdut.xr10c14.qb)={vdd} v(xdut.xr10c15.q)={vdd} v(xdut.xr10c15.qb)=0
.ic v(xdut.xr11c0.q)={vdd} v(xdut.xr11c0.qb)=0 v(xdut.xr11c1.q)=0 v(xdut.xr11c1.qb)={vdd} v(xdut.xr11c2.q)={vdd} v(xdut.xr11c2.qb)=0 v(xdut.xr11c3.q)=0 v(xdut.xr11c3.qb)={vdd}
+ v(xdut.xr11c4.q)={vdd} v(xdut.xr11c4.qb)=0 v(xdut.xr11c5.q)=0 v(xdut.xr11c5.qb)={vdd} v(xdut.xr11c6.q)={vdd} v(xdut.xr11c6.qb)=0 v(xdut.xr11c7.q)=0 v(xdut.xr11c7.qb)={vdd}
+ v(xdut.xr11c8.q)={vdd} v(xdut.xr11c8.qb)=0 v(xdut.xr11c9.q)=0 v(xdut.xr11c9.qb)={vdd} v(xdut.xr11c10.q)={vdd} v(xdut.xr11c10.qb)=0 v(xdut.xr11c11.q)=0 v(xdut.xr11c11.qb)={vdd}
+ v(xdut.xr11c12.q)={vdd} v(xdut.xr11c12.qb)=0 v(xdut.xr11c13.q)=0 v(xdut.xr11c13.qb)={vdd} v(xdut.xr11c14.q)={vdd} v(xdut.xr11c14.qb)=0 v(xdut.xr11c15.q)=0 v(xdut.xr11c15.qb)={vdd}
.ic v(xdut.xr12c0.q)=0 v(xdut.xr12c0.qb)={vdd} v(xdut.xr12c1.q)={vdd} v(xdut.xr12c1.qb)=0 v(xdut.xr12c2.q)=0 v(xdut.xr12c2.qb)={vdd} v(xdut.xr12c3.q)={vdd} v(xdut.xr12c3.qb)=0
+ v(xdut.xr12c4.q)=0 v(xdut.xr12c4.qb)={vdd} v(xdut.xr12c5.q)={vdd} v(xdut.xr12c5.qb)=0 v(xdut.xr12c6.q)=0 v(xdut.xr12c6.qb)={vdd} v(xdut.xr12c7.q)={vdd} v(xdut.xr12c7.qb)=0
+ v(xdut.xr12c8.q)=0 v(xdut.xr12c8.qb)={vdd} v(xdut.xr12c9.q)={vdd} v(xdut.xr12c9.qb)=0 v(xdut.xr12c10.q)=0 v(xdut.xr12c10.qb)={vdd} v(xdut.xr12c11.q)={vdd} v(xdut.xr12c11.qb)=0
+ v(xdut.xr12c12.q)=0 v(xdut.xr12c12.qb)={vdd} v(xdut.xr12c13.q)={vdd} v(xdut.xr12c13.qb)=0 v(xdut.xr12c14.q)=0 v(xdut.xr12c14.qb)={vdd} v(xdut.xr12c15.q)={vdd} v(xdut.xr12c15.qb)=0
.ic v(xdut.xr13c0.q)={vdd} v(xdut.xr13c0.qb)=0 v(xdut.xr13c1.q)=0 v(xdut.xr13c1.qb)={vdd} v(xdut.xr13c2.q)={vdd} v(xdut.xr13c2.qb)=0 v(xdut.xr13c3.q)=0 v(xdut.xr13c3.qb)={vdd}
+ v(xdut.xr13c4.q)={vdd} v(xdut.xr13c4.qb)=0 v(xdut.xr13c5.q)=0 v(xdut.xr13c5.qb)={vdd} v(xdut.xr13c6.q)={vdd} v(xdut.xr13c6.qb)=0 v(xdut.xr13c7.q)=0 v(xdut.xr13c7.qb)={vdd}
+ v(xdut.xr13c8.q)={vdd} v(xdut.xr13c8.qb)=0 v(xdut.xr13c9.q)=0 v(xdut.xr13c9.qb)={vdd} v(xdut.xr13c10.q)={vdd} v(xdut.xr13c10.qb)=0 v(xdut.xr13c11.q)=0 v(xdut.xr13c11.qb)={vdd}
+ v(xdut.xr13c12.q)={vdd} v(xdut.xr13c12.qb)=0 v(xdut.xr13c13.q)=0 v(xdut.xr13c13.qb)={vdd} v(xdut.xr13c14.q)={vdd} v(xdut.xr13c14.qb)=0 v(xdut.xr13c15.q)=0 v(xdut.xr13c15.qb)={vdd}
.ic v(xdut.xr14c0.q)=0 v(xdut.xr14c0.qb)={vdd} v(xdut.xr14c1.q)={vdd} v(xdut.xr14c1.qb)=0 v(xdut.xr14c2.q)=0 v(xdut.xr14c2.qb)={vdd} v(xdut.xr14c3.q)={vdd} v(xdut.xr14c3.qb)=0
+ v(xdut.xr14c4.q)=0 v(xdut.xr14c4.qb)={vdd} v(xdut.xr14c5.q)={vdd} v(xdut.xr14c5.qb)=0 v(xdut.xr14c6.q)=0 v(xdut.xr14c6.qb)={vdd} v(xdut.xr14c7.q)={vdd} v(xdut.xr14c7.qb)=0
+ v(xdut.xr14c8.q)=0 v(xdut.xr14c8.qb)={vdd} v(xdut.xr14c9.q)={vdd} v(xdut.xr14c9.qb)=0 v(xdut.xr14c10.q)=0 v(xdut.xr14c10.qb)={vdd} v(xdut.xr14c11.q)={vdd} v(xdut.xr14c11.qb)=0
+ v(xdut.xr14c12.q)=0 v(xdut.xr14c12.qb)={vdd} v(xdut.xr14c13.q)={vdd} v(xdut.xr14c13.qb)=0 v(xdut.xr14c14.q)=0 v(xdut.xr14c14.qb)={vdd} v(xdut.xr14c15.q)={vdd} v(xdut.xr14c15.qb)=0
.ic v(xdut.xr15c0.q)={vdd} v(xdut.xr15c0.qb)=0 v(xdut.xr15c1.q)=0 v(xdut.xr15c1.qb)={vdd} v(xdut.xr15c2.q)={vdd} v(xdut.xr15c2.qb)=0 v(xdut.xr15c3.q)=0 v(xdut.xr15c3.qb)={vdd}
+ v(xdut.xr15c4.q)={vdd} v(xdut.xr15c4.qb)=0 v(xdut.xr15c5.q)=0 v(xdut.xr15c5.qb)={vdd} v(xdut.xr15c6.q)={vdd} v(xdut.xr15c6.qb)=0 v(xdut.xr15c7.q)=0 v(xdut.xr15c7.qb)={vdd}
+ v(xdut.xr15c8.q)={vdd} v(xdut.xr15c8.qb)=0 v(xdut.xr15c9.q)=0 v(xdut.xr15c9.qb)={vdd} v(xdut.xr15c10.q)={vdd} v(xdut.xr15c10.qb)=0 v(xdut.xr15c11.q)=0 v(xdut.xr15c11.qb)={vdd}
+ v(xdut.xr15c12.q)={vdd} v(xdut.xr15c12.qb)=0 v(xdut.xr15c13.q)=0 v(xdut.xr15c13.qb)={vdd} v(xdut.xr15c14.q)={vdd} v(xdut.xr15c14.qb)=0 v(xdut.xr15c15.q)=0 v(xdut.xr15c15.qb)={vdd}

.control
save v(vdd) v(wlen) v(wl0) v(wl2_0)
tran 5p 3n

meas tran supply find v(vdd) at=0.1n
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply
meas tran wlen_rise when v(wlen)=$&half rise=1
meas tran wl_high when v(wl0)=$&high rise=1
meas tran wlen_fall when v(wlen)=$&half fall=1
meas tran wl_low when v(wl0)=$&low fall=1
meas tran wl2_peak max v(wl2_0) from=0.5n to=3n

let rise_ps = (wl_high - wlen_rise) * 1e12
let fall_ps = (wl_low - wlen_fall) * 1e12
let wl2_mv = 1000 * wl2_peak
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "wl2_mv = $&wl2_mv"
rusage all
.endc

.end
