read of word 0 through the drawn bank

* The extracted bank reads word 0 twice, once with r0c0 holding 0 and once holding 1. Every cell
* holds a checkerboard, inverted for the second read, and every output latch starts at the inverse
* of what it must read, so each of the 32 reads has to flip its Q.

.param flip=0

vdd vdd 0 {vdd}
vref vref 0 {0.88 * vdd}

xdut wlen 0 vdd 0 0 0 vdd 0 0 0 preb 0 0 sae vref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 so0 so1 so2 so3 so4 so5 so6
+ so7 so8 so9 so10 so11 so12 so13 so14 so15 vdd vdd 0 bank

* each Q loaded as at the macro's pins
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f
cq8 q8 0 20f
cq9 q9 0 20f
cq10 q10 0 20f
cq11 q11 0 20f
cq12 q12 0 20f
cq13 q13 0 20f
cq14 q14 0 20f
cq15 q15 0 20f

* ideal 100 ps edges: precharge released, then WL0 through the drivers and SAE 250 ps after it
* A first run finds WL0 at half supply at the corner, as the replica tracks it in the macro, and
* WLEN falls as SAE rises, as the timing block does.
.param fire=1.655n
vpreb preb 0 pwl(0 0 1.0n 0 1.1n {vdd} 2.5n {vdd} 2.6n 0)
vwlen wlen 0 pwl(0 0 1.2n 0 1.3n {vdd} {fire - 50p} {vdd} {fire + 50p} 0)
vsae sae 0 pwl(0 0 {fire - 50p} 0 {fire + 50p} {vdd} 2.5n {vdd} 2.6n 0)

* word 0 and the rest of the array, a checkerboard from Q = flip at r0c0
.ic v(xdut.xarray.xr0c0.q)={vdd * flip} v(xdut.xarray.xr0c0.qb)={vdd * (1 - flip)} v(xdut.xarray.xr0c1.q)={vdd * (1 - flip)} v(xdut.xarray.xr0c1.qb)={vdd * flip} v(xdut.xarray.xr0c2.q)={vdd * flip} v(xdut.xarray.xr0c2.qb)={vdd * (1 - flip)} v(xdut.xarray.xr0c3.q)={vdd * (1 - flip)} v(xdut.xarray.xr0c3.qb)={vdd * flip}
+ v(xdut.xarray.xr0c4.q)={vdd * flip} v(xdut.xarray.xr0c4.qb)={vdd * (1 - flip)} v(xdut.xarray.xr0c5.q)={vdd * (1 - flip)} v(xdut.xarray.xr0c5.qb)={vdd * flip} v(xdut.xarray.xr0c6.q)={vdd * flip} v(xdut.xarray.xr0c6.qb)={vdd * (1 - flip)} v(xdut.xarray.xr0c7.q)={vdd * (1 - flip)} v(xdut.xarray.xr0c7.qb)={vdd * flip}
+ v(xdut.xarray.xr0c8.q)={vdd * flip} v(xdut.xarray.xr0c8.qb)={vdd * (1 - flip)} v(xdut.xarray.xr0c9.q)={vdd * (1 - flip)} v(xdut.xarray.xr0c9.qb)={vdd * flip} v(xdut.xarray.xr0c10.q)={vdd * flip} v(xdut.xarray.xr0c10.qb)={vdd * (1 - flip)} v(xdut.xarray.xr0c11.q)={vdd * (1 - flip)} v(xdut.xarray.xr0c11.qb)={vdd * flip}
+ v(xdut.xarray.xr0c12.q)={vdd * flip} v(xdut.xarray.xr0c12.qb)={vdd * (1 - flip)} v(xdut.xarray.xr0c13.q)={vdd * (1 - flip)} v(xdut.xarray.xr0c13.qb)={vdd * flip} v(xdut.xarray.xr0c14.q)={vdd * flip} v(xdut.xarray.xr0c14.qb)={vdd * (1 - flip)} v(xdut.xarray.xr0c15.q)={vdd * (1 - flip)} v(xdut.xarray.xr0c15.qb)={vdd * flip}
.ic v(xdut.xarray.xr1c0.q)={vdd * (1 - flip)} v(xdut.xarray.xr1c0.qb)={vdd * flip} v(xdut.xarray.xr1c1.q)={vdd * flip} v(xdut.xarray.xr1c1.qb)={vdd * (1 - flip)} v(xdut.xarray.xr1c2.q)={vdd * (1 - flip)} v(xdut.xarray.xr1c2.qb)={vdd * flip} v(xdut.xarray.xr1c3.q)={vdd * flip} v(xdut.xarray.xr1c3.qb)={vdd * (1 - flip)}
+ v(xdut.xarray.xr1c4.q)={vdd * (1 - flip)} v(xdut.xarray.xr1c4.qb)={vdd * flip} v(xdut.xarray.xr1c5.q)={vdd * flip} v(xdut.xarray.xr1c5.qb)={vdd * (1 - flip)} v(xdut.xarray.xr1c6.q)={vdd * (1 - flip)} v(xdut.xarray.xr1c6.qb)={vdd * flip} v(xdut.xarray.xr1c7.q)={vdd * flip} v(xdut.xarray.xr1c7.qb)={vdd * (1 - flip)}
+ v(xdut.xarray.xr1c8.q)={vdd * (1 - flip)} v(xdut.xarray.xr1c8.qb)={vdd * flip} v(xdut.xarray.xr1c9.q)={vdd * flip} v(xdut.xarray.xr1c9.qb)={vdd * (1 - flip)} v(xdut.xarray.xr1c10.q)={vdd * (1 - flip)} v(xdut.xarray.xr1c10.qb)={vdd * flip} v(xdut.xarray.xr1c11.q)={vdd * flip} v(xdut.xarray.xr1c11.qb)={vdd * (1 - flip)}
+ v(xdut.xarray.xr1c12.q)={vdd * (1 - flip)} v(xdut.xarray.xr1c12.qb)={vdd * flip} v(xdut.xarray.xr1c13.q)={vdd * flip} v(xdut.xarray.xr1c13.qb)={vdd * (1 - flip)} v(xdut.xarray.xr1c14.q)={vdd * (1 - flip)} v(xdut.xarray.xr1c14.qb)={vdd * flip} v(xdut.xarray.xr1c15.q)={vdd * flip} v(xdut.xarray.xr1c15.qb)={vdd * (1 - flip)}
.ic v(xdut.xarray.xr2c0.q)={vdd * flip} v(xdut.xarray.xr2c0.qb)={vdd * (1 - flip)} v(xdut.xarray.xr2c1.q)={vdd * (1 - flip)} v(xdut.xarray.xr2c1.qb)={vdd * flip} v(xdut.xarray.xr2c2.q)={vdd * flip} v(xdut.xarray.xr2c2.qb)={vdd * (1 - flip)} v(xdut.xarray.xr2c3.q)={vdd * (1 - flip)} v(xdut.xarray.xr2c3.qb)={vdd * flip}
+ v(xdut.xarray.xr2c4.q)={vdd * flip} v(xdut.xarray.xr2c4.qb)={vdd * (1 - flip)} v(xdut.xarray.xr2c5.q)={vdd * (1 - flip)} v(xdut.xarray.xr2c5.qb)={vdd * flip} v(xdut.xarray.xr2c6.q)={vdd * flip} v(xdut.xarray.xr2c6.qb)={vdd * (1 - flip)} v(xdut.xarray.xr2c7.q)={vdd * (1 - flip)} v(xdut.xarray.xr2c7.qb)={vdd * flip}
+ v(xdut.xarray.xr2c8.q)={vdd * flip} v(xdut.xarray.xr2c8.qb)={vdd * (1 - flip)} v(xdut.xarray.xr2c9.q)={vdd * (1 - flip)} v(xdut.xarray.xr2c9.qb)={vdd * flip} v(xdut.xarray.xr2c10.q)={vdd * flip} v(xdut.xarray.xr2c10.qb)={vdd * (1 - flip)} v(xdut.xarray.xr2c11.q)={vdd * (1 - flip)} v(xdut.xarray.xr2c11.qb)={vdd * flip}
+ v(xdut.xarray.xr2c12.q)={vdd * flip} v(xdut.xarray.xr2c12.qb)={vdd * (1 - flip)} v(xdut.xarray.xr2c13.q)={vdd * (1 - flip)} v(xdut.xarray.xr2c13.qb)={vdd * flip} v(xdut.xarray.xr2c14.q)={vdd * flip} v(xdut.xarray.xr2c14.qb)={vdd * (1 - flip)} v(xdut.xarray.xr2c15.q)={vdd * (1 - flip)} v(xdut.xarray.xr2c15.qb)={vdd * flip}
.ic v(xdut.xarray.xr3c0.q)={vdd * (1 - flip)} v(xdut.xarray.xr3c0.qb)={vdd * flip} v(xdut.xarray.xr3c1.q)={vdd * flip} v(xdut.xarray.xr3c1.qb)={vdd * (1 - flip)} v(xdut.xarray.xr3c2.q)={vdd * (1 - flip)} v(xdut.xarray.xr3c2.qb)={vdd * flip} v(xdut.xarray.xr3c3.q)={vdd * flip} v(xdut.xarray.xr3c3.qb)={vdd * (1 - flip)}
+ v(xdut.xarray.xr3c4.q)={vdd * (1 - flip)} v(xdut.xarray.xr3c4.qb)={vdd * flip} v(xdut.xarray.xr3c5.q)={vdd * flip} v(xdut.xarray.xr3c5.qb)={vdd * (1 - flip)} v(xdut.xarray.xr3c6.q)={vdd * (1 - flip)} v(xdut.xarray.xr3c6.qb)={vdd * flip} v(xdut.xarray.xr3c7.q)={vdd * flip} v(xdut.xarray.xr3c7.qb)={vdd * (1 - flip)}
+ v(xdut.xarray.xr3c8.q)={vdd * (1 - flip)} v(xdut.xarray.xr3c8.qb)={vdd * flip} v(xdut.xarray.xr3c9.q)={vdd * flip} v(xdut.xarray.xr3c9.qb)={vdd * (1 - flip)} v(xdut.xarray.xr3c10.q)={vdd * (1 - flip)} v(xdut.xarray.xr3c10.qb)={vdd * flip} v(xdut.xarray.xr3c11.q)={vdd * flip} v(xdut.xarray.xr3c11.qb)={vdd * (1 - flip)}
+ v(xdut.xarray.xr3c12.q)={vdd * (1 - flip)} v(xdut.xarray.xr3c12.qb)={vdd * flip} v(xdut.xarray.xr3c13.q)={vdd * flip} v(xdut.xarray.xr3c13.qb)={vdd * (1 - flip)} v(xdut.xarray.xr3c14.q)={vdd * (1 - flip)} v(xdut.xarray.xr3c14.qb)={vdd * flip} v(xdut.xarray.xr3c15.q)={vdd * flip} v(xdut.xarray.xr3c15.qb)={vdd * (1 - flip)}
.ic v(xdut.xarray.xr4c0.q)={vdd * flip} v(xdut.xarray.xr4c0.qb)={vdd * (1 - flip)} v(xdut.xarray.xr4c1.q)={vdd * (1 - flip)} v(xdut.xarray.xr4c1.qb)={vdd * flip} v(xdut.xarray.xr4c2.q)={vdd * flip} v(xdut.xarray.xr4c2.qb)={vdd * (1 - flip)} v(xdut.xarray.xr4c3.q)={vdd * (1 - flip)} v(xdut.xarray.xr4c3.qb)={vdd * flip}
+ v(xdut.xarray.xr4c4.q)={vdd * flip} v(xdut.xarray.xr4c4.qb)={vdd * (1 - flip)} v(xdut.xarray.xr4c5.q)={vdd * (1 - flip)} v(xdut.xarray.xr4c5.qb)={vdd * flip} v(xdut.xarray.xr4c6.q)={vdd * flip} v(xdut.xarray.xr4c6.qb)={vdd * (1 - flip)} v(xdut.xarray.xr4c7.q)={vdd * (1 - flip)} v(xdut.xarray.xr4c7.qb)={vdd * flip}
+ v(xdut.xarray.xr4c8.q)={vdd * flip} v(xdut.xarray.xr4c8.qb)={vdd * (1 - flip)} v(xdut.xarray.xr4c9.q)={vdd * (1 - flip)} v(xdut.xarray.xr4c9.qb)={vdd * flip} v(xdut.xarray.xr4c10.q)={vdd * flip} v(xdut.xarray.xr4c10.qb)={vdd * (1 - flip)} v(xdut.xarray.xr4c11.q)={vdd * (1 - flip)} v(xdut.xarray.xr4c11.qb)={vdd * flip}
+ v(xdut.xarray.xr4c12.q)={vdd * flip} v(xdut.xarray.xr4c12.qb)={vdd * (1 - flip)} v(xdut.xarray.xr4c13.q)={vdd * (1 - flip)} v(xdut.xarray.xr4c13.qb)={vdd * flip} v(xdut.xarray.xr4c14.q)={vdd * flip} v(xdut.xarray.xr4c14.qb)={vdd * (1 - flip)} v(xdut.xarray.xr4c15.q)={vdd * (1 - flip)} v(xdut.xarray.xr4c15.qb)={vdd * flip}
.ic v(xdut.xarray.xr5c0.q)={vdd * (1 - flip)} v(xdut.xarray.xr5c0.qb)={vdd * flip} v(xdut.xarray.xr5c1.q)={vdd * flip} v(xdut.xarray.xr5c1.qb)={vdd * (1 - flip)} v(xdut.xarray.xr5c2.q)={vdd * (1 - flip)} v(xdut.xarray.xr5c2.qb)={vdd * flip} v(xdut.xarray.xr5c3.q)={vdd * flip} v(xdut.xarray.xr5c3.qb)={vdd * (1 - flip)}
+ v(xdut.xarray.xr5c4.q)={vdd * (1 - flip)} v(xdut.xarray.xr5c4.qb)={vdd * flip} v(xdut.xarray.xr5c5.q)={vdd * flip} v(xdut.xarray.xr5c5.qb)={vdd * (1 - flip)} v(xdut.xarray.xr5c6.q)={vdd * (1 - flip)} v(xdut.xarray.xr5c6.qb)={vdd * flip} v(xdut.xarray.xr5c7.q)={vdd * flip} v(xdut.xarray.xr5c7.qb)={vdd * (1 - flip)}
+ v(xdut.xarray.xr5c8.q)={vdd * (1 - flip)} v(xdut.xarray.xr5c8.qb)={vdd * flip} v(xdut.xarray.xr5c9.q)={vdd * flip} v(xdut.xarray.xr5c9.qb)={vdd * (1 - flip)} v(xdut.xarray.xr5c10.q)={vdd * (1 - flip)} v(xdut.xarray.xr5c10.qb)={vdd * flip} v(xdut.xarray.xr5c11.q)={vdd * flip} v(xdut.xarray.xr5c11.qb)={vdd * (1 - flip)}
+ v(xdut.xarray.xr5c12.q)={vdd * (1 - flip)} v(xdut.xarray.xr5c12.qb)={vdd * flip} v(xdut.xarray.xr5c13.q)={vdd * flip} v(xdut.xarray.xr5c13.qb)={vdd * (1 - flip)} v(xdut.xarray.xr5c14.q)={vdd * (1 - flip)} v(xdut.xarray.xr5c14.qb)={vdd * flip} v(xdut.xarray.xr5c15.q)={vdd * flip} v(xdut.xarray.xr5c15.qb)={vdd * (1 - flip)}
.ic v(xdut.xarray.xr6c0.q)={vdd * flip} v(xdut.xarray.xr6c0.qb)={vdd * (1 - flip)} v(xdut.xarray.xr6c1.q)={vdd * (1 - flip)} v(xdut.xarray.xr6c1.qb)={vdd * flip} v(xdut.xarray.xr6c2.q)={vdd * flip} v(xdut.xarray.xr6c2.qb)={vdd * (1 - flip)} v(xdut.xarray.xr6c3.q)={vdd * (1 - flip)} v(xdut.xarray.xr6c3.qb)={vdd * flip}
+ v(xdut.xarray.xr6c4.q)={vdd * flip} v(xdut.xarray.xr6c4.qb)={vdd * (1 - flip)} v(xdut.xarray.xr6c5.q)={vdd * (1 - flip)} v(xdut.xarray.xr6c5.qb)={vdd * flip} v(xdut.xarray.xr6c6.q)={vdd * flip} v(xdut.xarray.xr6c6.qb)={vdd * (1 - flip)} v(xdut.xarray.xr6c7.q)={vdd * (1 - flip)} v(xdut.xarray.xr6c7.qb)={vdd * flip}
+ v(xdut.xarray.xr6c8.q)={vdd * flip} v(xdut.xarray.xr6c8.qb)={vdd * (1 - flip)} v(xdut.xarray.xr6c9.q)={vdd * (1 - flip)} v(xdut.xarray.xr6c9.qb)={vdd * flip} v(xdut.xarray.xr6c10.q)={vdd * flip} v(xdut.xarray.xr6c10.qb)={vdd * (1 - flip)} v(xdut.xarray.xr6c11.q)={vdd * (1 - flip)} v(xdut.xarray.xr6c11.qb)={vdd * flip}
+ v(xdut.xarray.xr6c12.q)={vdd * flip} v(xdut.xarray.xr6c12.qb)={vdd * (1 - flip)} v(xdut.xarray.xr6c13.q)={vdd * (1 - flip)} v(xdut.xarray.xr6c13.qb)={vdd * flip} v(xdut.xarray.xr6c14.q)={vdd * flip} v(xdut.xarray.xr6c14.qb)={vdd * (1 - flip)} v(xdut.xarray.xr6c15.q)={vdd * (1 - flip)} v(xdut.xarray.xr6c15.qb)={vdd * flip}
.ic v(xdut.xarray.xr7c0.q)={vdd * (1 - flip)} v(xdut.xarray.xr7c0.qb)={vdd * flip} v(xdut.xarray.xr7c1.q)={vdd * flip} v(xdut.xarray.xr7c1.qb)={vdd * (1 - flip)} v(xdut.xarray.xr7c2.q)={vdd * (1 - flip)} v(xdut.xarray.xr7c2.qb)={vdd * flip} v(xdut.xarray.xr7c3.q)={vdd * flip} v(xdut.xarray.xr7c3.qb)={vdd * (1 - flip)}
+ v(xdut.xarray.xr7c4.q)={vdd * (1 - flip)} v(xdut.xarray.xr7c4.qb)={vdd * flip} v(xdut.xarray.xr7c5.q)={vdd * flip} v(xdut.xarray.xr7c5.qb)={vdd * (1 - flip)} v(xdut.xarray.xr7c6.q)={vdd * (1 - flip)} v(xdut.xarray.xr7c6.qb)={vdd * flip} v(xdut.xarray.xr7c7.q)={vdd * flip} v(xdut.xarray.xr7c7.qb)={vdd * (1 - flip)}
+ v(xdut.xarray.xr7c8.q)={vdd * (1 - flip)} v(xdut.xarray.xr7c8.qb)={vdd * flip} v(xdut.xarray.xr7c9.q)={vdd * flip} v(xdut.xarray.xr7c9.qb)={vdd * (1 - flip)} v(xdut.xarray.xr7c10.q)={vdd * (1 - flip)} v(xdut.xarray.xr7c10.qb)={vdd * flip} v(xdut.xarray.xr7c11.q)={vdd * flip} v(xdut.xarray.xr7c11.qb)={vdd * (1 - flip)}
+ v(xdut.xarray.xr7c12.q)={vdd * (1 - flip)} v(xdut.xarray.xr7c12.qb)={vdd * flip} v(xdut.xarray.xr7c13.q)={vdd * flip} v(xdut.xarray.xr7c13.qb)={vdd * (1 - flip)} v(xdut.xarray.xr7c14.q)={vdd * (1 - flip)} v(xdut.xarray.xr7c14.qb)={vdd * flip} v(xdut.xarray.xr7c15.q)={vdd * flip} v(xdut.xarray.xr7c15.qb)={vdd * (1 - flip)}
.ic v(xdut.xarray.xr8c0.q)={vdd * flip} v(xdut.xarray.xr8c0.qb)={vdd * (1 - flip)} v(xdut.xarray.xr8c1.q)={vdd * (1 - flip)} v(xdut.xarray.xr8c1.qb)={vdd * flip} v(xdut.xarray.xr8c2.q)={vdd * flip} v(xdut.xarray.xr8c2.qb)={vdd * (1 - flip)} v(xdut.xarray.xr8c3.q)={vdd * (1 - flip)} v(xdut.xarray.xr8c3.qb)={vdd * flip}
+ v(xdut.xarray.xr8c4.q)={vdd * flip} v(xdut.xarray.xr8c4.qb)={vdd * (1 - flip)} v(xdut.xarray.xr8c5.q)={vdd * (1 - flip)} v(xdut.xarray.xr8c5.qb)={vdd * flip} v(xdut.xarray.xr8c6.q)={vdd * flip} v(xdut.xarray.xr8c6.qb)={vdd * (1 - flip)} v(xdut.xarray.xr8c7.q)={vdd * (1 - flip)} v(xdut.xarray.xr8c7.qb)={vdd * flip}
+ v(xdut.xarray.xr8c8.q)={vdd * flip} v(xdut.xarray.xr8c8.qb)={vdd * (1 - flip)} v(xdut.xarray.xr8c9.q)={vdd * (1 - flip)} v(xdut.xarray.xr8c9.qb)={vdd * flip} v(xdut.xarray.xr8c10.q)={vdd * flip} v(xdut.xarray.xr8c10.qb)={vdd * (1 - flip)} v(xdut.xarray.xr8c11.q)={vdd * (1 - flip)} v(xdut.xarray.xr8c11.qb)={vdd * flip}
+ v(xdut.xarray.xr8c12.q)={vdd * flip} v(xdut.xarray.xr8c12.qb)={vdd * (1 - flip)} v(xdut.xarray.xr8c13.q)={vdd * (1 - flip)} v(xdut.xarray.xr8c13.qb)={vdd * flip} v(xdut.xarray.xr8c14.q)={vdd * flip} v(xdut.xarray.xr8c14.qb)={vdd * (1 - flip)} v(xdut.xarray.xr8c15.q)={vdd * (1 - flip)} v(xdut.xarray.xr8c15.qb)={vdd * flip}
.ic v(xdut.xarray.xr9c0.q)={vdd * (1 - flip)} v(xdut.xarray.xr9c0.qb)={vdd * flip} v(xdut.xarray.xr9c1.q)={vdd * flip} v(xdut.xarray.xr9c1.qb)={vdd * (1 - flip)} v(xdut.xarray.xr9c2.q)={vdd * (1 - flip)} v(xdut.xarray.xr9c2.qb)={vdd * flip} v(xdut.xarray.xr9c3.q)={vdd * flip} v(xdut.xarray.xr9c3.qb)={vdd * (1 - flip)}
+ v(xdut.xarray.xr9c4.q)={vdd * (1 - flip)} v(xdut.xarray.xr9c4.qb)={vdd * flip} v(xdut.xarray.xr9c5.q)={vdd * flip} v(xdut.xarray.xr9c5.qb)={vdd * (1 - flip)} v(xdut.xarray.xr9c6.q)={vdd * (1 - flip)} v(xdut.xarray.xr9c6.qb)={vdd * flip} v(xdut.xarray.xr9c7.q)={vdd * flip} v(xdut.xarray.xr9c7.qb)={vdd * (1 - flip)}
+ v(xdut.xarray.xr9c8.q)={vdd * (1 - flip)} v(xdut.xarray.xr9c8.qb)={vdd * flip} v(xdut.xarray.xr9c9.q)={vdd * flip} v(xdut.xarray.xr9c9.qb)={vdd * (1 - flip)} v(xdut.xarray.xr9c10.q)={vdd * (1 - flip)} v(xdut.xarray.xr9c10.qb)={vdd * flip} v(xdut.xarray.xr9c11.q)={vdd * flip} v(xdut.xarray.xr9c11.qb)={vdd * (1 - flip)}
+ v(xdut.xarray.xr9c12.q)={vdd * (1 - flip)} v(xdut.xarray.xr9c12.qb)={vdd * flip} v(xdut.xarray.xr9c13.q)={vdd * flip} v(xdut.xarray.xr9c13.qb)={vdd * (1 - flip)} v(xdut.xarray.xr9c14.q)={vdd * (1 - flip)} v(xdut.xarray.xr9c14.qb)={vdd * flip} v(xdut.xarray.xr9c15.q)={vdd * flip} v(xdut.xarray.xr9c15.qb)={vdd * (1 - flip)}
.ic v(xdut.xarray.xr10c0.q)={vdd * flip} v(xdut.xarray.xr10c0.qb)={vdd * (1 - flip)} v(xdut.xarray.xr10c1.q)={vdd * (1 - flip)} v(xdut.xarray.xr10c1.qb)={vdd * flip} v(xdut.xarray.xr10c2.q)={vdd * flip} v(xdut.xarray.xr10c2.qb)={vdd * (1 - flip)} v(xdut.xarray.xr10c3.q)={vdd * (1 - flip)} v(xdut.xarray.xr10c3.qb)={vdd * flip}
+ v(xdut.xarray.xr10c4.q)={vdd * flip} v(xdut.xarray.xr10c4.qb)={vdd * (1 - flip)} v(xdut.xarray.xr10c5.q)={vdd * (1 - flip)} v(xdut.xarray.xr10c5.qb)={vdd * flip} v(xdut.xarray.xr10c6.q)={vdd * flip} v(xdut.xarray.xr10c6.qb)={vdd * (1 - flip)} v(xdut.xarray.xr10c7.q)={vdd * (1 - flip)} v(xdut.xarray.xr10c7.qb)={vdd * flip}
+ v(xdut.xarray.xr10c8.q)={vdd * flip} v(xdut.xarray.xr10c8.qb)={vdd * (1 - flip)} v(xdut.xarray.xr10c9.q)={vdd * (1 - flip)} v(xdut.xarray.xr10c9.qb)={vdd * flip} v(xdut.xarray.xr10c10.q)={vdd * flip} v(xdut.xarray.xr10c10.qb)={vdd * (1 - flip)} v(xdut.xarray.xr10c11.q)={vdd * (1 - flip)} v(xdut.xarray.xr10c11.qb)={vdd * flip}
+ v(xdut.xarray.xr10c12.q)={vdd * flip} v(xdut.xarray.xr10c12.qb)={vdd * (1 - flip)} v(xdut.xarray.xr10c13.q)={vdd * (1 - flip)} v(xdut.xarray.xr10c13.qb)={vdd * flip} v(xdut.xarray.xr10c14.q)={vdd * flip} v(xdut.xarray.xr10c14.qb)={vdd * (1 - flip)} v(xdut.xarray.xr10c15.q)={vdd * (1 - flip)} v(xdut.xarray.xr10c15.qb)={vdd * flip}
.ic v(xdut.xarray.xr11c0.q)={vdd * (1 - flip)} v(xdut.xarray.xr11c0.qb)={vdd * flip} v(xdut.xarray.xr11c1.q)={vdd * flip} v(xdut.xarray.xr11c1.qb)={vdd * (1 - flip)} v(xdut.xarray.xr11c2.q)={vdd * (1 - flip)} v(xdut.xarray.xr11c2.qb)={vdd * flip} v(xdut.xarray.xr11c3.q)={vdd * flip} v(xdut.xarray.xr11c3.qb)={vdd * (1 - flip)}
+ v(xdut.xarray.xr11c4.q)={vdd * (1 - flip)} v(xdut.xarray.xr11c4.qb)={vdd * flip} v(xdut.xarray.xr11c5.q)={vdd * flip} v(xdut.xarray.xr11c5.qb)={vdd * (1 - flip)} v(xdut.xarray.xr11c6.q)={vdd * (1 - flip)} v(xdut.xarray.xr11c6.qb)={vdd * flip} v(xdut.xarray.xr11c7.q)={vdd * flip} v(xdut.xarray.xr11c7.qb)={vdd * (1 - flip)}
+ v(xdut.xarray.xr11c8.q)={vdd * (1 - flip)} v(xdut.xarray.xr11c8.qb)={vdd * flip} v(xdut.xarray.xr11c9.q)={vdd * flip} v(xdut.xarray.xr11c9.qb)={vdd * (1 - flip)} v(xdut.xarray.xr11c10.q)={vdd * (1 - flip)} v(xdut.xarray.xr11c10.qb)={vdd * flip} v(xdut.xarray.xr11c11.q)={vdd * flip} v(xdut.xarray.xr11c11.qb)={vdd * (1 - flip)}
+ v(xdut.xarray.xr11c12.q)={vdd * (1 - flip)} v(xdut.xarray.xr11c12.qb)={vdd * flip} v(xdut.xarray.xr11c13.q)={vdd * flip} v(xdut.xarray.xr11c13.qb)={vdd * (1 - flip)} v(xdut.xarray.xr11c14.q)={vdd * (1 - flip)} v(xdut.xarray.xr11c14.qb)={vdd * flip} v(xdut.xarray.xr11c15.q)={vdd * flip} v(xdut.xarray.xr11c15.qb)={vdd * (1 - flip)}
.ic v(xdut.xarray.xr12c0.q)={vdd * flip} v(xdut.xarray.xr12c0.qb)={vdd * (1 - flip)} v(xdut.xarray.xr12c1.q)={vdd * (1 - flip)} v(xdut.xarray.xr12c1.qb)={vdd * flip} v(xdut.xarray.xr12c2.q)={vdd * flip} v(xdut.xarray.xr12c2.qb)={vdd * (1 - flip)} v(xdut.xarray.xr12c3.q)={vdd * (1 - flip)} v(xdut.xarray.xr12c3.qb)={vdd * flip}
+ v(xdut.xarray.xr12c4.q)={vdd * flip} v(xdut.xarray.xr12c4.qb)={vdd * (1 - flip)} v(xdut.xarray.xr12c5.q)={vdd * (1 - flip)} v(xdut.xarray.xr12c5.qb)={vdd * flip} v(xdut.xarray.xr12c6.q)={vdd * flip} v(xdut.xarray.xr12c6.qb)={vdd * (1 - flip)} v(xdut.xarray.xr12c7.q)={vdd * (1 - flip)} v(xdut.xarray.xr12c7.qb)={vdd * flip}
+ v(xdut.xarray.xr12c8.q)={vdd * flip} v(xdut.xarray.xr12c8.qb)={vdd * (1 - flip)} v(xdut.xarray.xr12c9.q)={vdd * (1 - flip)} v(xdut.xarray.xr12c9.qb)={vdd * flip} v(xdut.xarray.xr12c10.q)={vdd * flip} v(xdut.xarray.xr12c10.qb)={vdd * (1 - flip)} v(xdut.xarray.xr12c11.q)={vdd * (1 - flip)} v(xdut.xarray.xr12c11.qb)={vdd * flip}
+ v(xdut.xarray.xr12c12.q)={vdd * flip} v(xdut.xarray.xr12c12.qb)={vdd * (1 - flip)} v(xdut.xarray.xr12c13.q)={vdd * (1 - flip)} v(xdut.xarray.xr12c13.qb)={vdd * flip} v(xdut.xarray.xr12c14.q)={vdd * flip} v(xdut.xarray.xr12c14.qb)={vdd * (1 - flip)} v(xdut.xarray.xr12c15.q)={vdd * (1 - flip)} v(xdut.xarray.xr12c15.qb)={vdd * flip}
.ic v(xdut.xarray.xr13c0.q)={vdd * (1 - flip)} v(xdut.xarray.xr13c0.qb)={vdd * flip} v(xdut.xarray.xr13c1.q)={vdd * flip} v(xdut.xarray.xr13c1.qb)={vdd * (1 - flip)} v(xdut.xarray.xr13c2.q)={vdd * (1 - flip)} v(xdut.xarray.xr13c2.qb)={vdd * flip} v(xdut.xarray.xr13c3.q)={vdd * flip} v(xdut.xarray.xr13c3.qb)={vdd * (1 - flip)}
+ v(xdut.xarray.xr13c4.q)={vdd * (1 - flip)} v(xdut.xarray.xr13c4.qb)={vdd * flip} v(xdut.xarray.xr13c5.q)={vdd * flip} v(xdut.xarray.xr13c5.qb)={vdd * (1 - flip)} v(xdut.xarray.xr13c6.q)={vdd * (1 - flip)} v(xdut.xarray.xr13c6.qb)={vdd * flip} v(xdut.xarray.xr13c7.q)={vdd * flip} v(xdut.xarray.xr13c7.qb)={vdd * (1 - flip)}
+ v(xdut.xarray.xr13c8.q)={vdd * (1 - flip)} v(xdut.xarray.xr13c8.qb)={vdd * flip} v(xdut.xarray.xr13c9.q)={vdd * flip} v(xdut.xarray.xr13c9.qb)={vdd * (1 - flip)} v(xdut.xarray.xr13c10.q)={vdd * (1 - flip)} v(xdut.xarray.xr13c10.qb)={vdd * flip} v(xdut.xarray.xr13c11.q)={vdd * flip} v(xdut.xarray.xr13c11.qb)={vdd * (1 - flip)}
+ v(xdut.xarray.xr13c12.q)={vdd * (1 - flip)} v(xdut.xarray.xr13c12.qb)={vdd * flip} v(xdut.xarray.xr13c13.q)={vdd * flip} v(xdut.xarray.xr13c13.qb)={vdd * (1 - flip)} v(xdut.xarray.xr13c14.q)={vdd * (1 - flip)} v(xdut.xarray.xr13c14.qb)={vdd * flip} v(xdut.xarray.xr13c15.q)={vdd * flip} v(xdut.xarray.xr13c15.qb)={vdd * (1 - flip)}
.ic v(xdut.xarray.xr14c0.q)={vdd * flip} v(xdut.xarray.xr14c0.qb)={vdd * (1 - flip)} v(xdut.xarray.xr14c1.q)={vdd * (1 - flip)} v(xdut.xarray.xr14c1.qb)={vdd * flip} v(xdut.xarray.xr14c2.q)={vdd * flip} v(xdut.xarray.xr14c2.qb)={vdd * (1 - flip)} v(xdut.xarray.xr14c3.q)={vdd * (1 - flip)} v(xdut.xarray.xr14c3.qb)={vdd * flip}
+ v(xdut.xarray.xr14c4.q)={vdd * flip} v(xdut.xarray.xr14c4.qb)={vdd * (1 - flip)} v(xdut.xarray.xr14c5.q)={vdd * (1 - flip)} v(xdut.xarray.xr14c5.qb)={vdd * flip} v(xdut.xarray.xr14c6.q)={vdd * flip} v(xdut.xarray.xr14c6.qb)={vdd * (1 - flip)} v(xdut.xarray.xr14c7.q)={vdd * (1 - flip)} v(xdut.xarray.xr14c7.qb)={vdd * flip}
+ v(xdut.xarray.xr14c8.q)={vdd * flip} v(xdut.xarray.xr14c8.qb)={vdd * (1 - flip)} v(xdut.xarray.xr14c9.q)={vdd * (1 - flip)} v(xdut.xarray.xr14c9.qb)={vdd * flip} v(xdut.xarray.xr14c10.q)={vdd * flip} v(xdut.xarray.xr14c10.qb)={vdd * (1 - flip)} v(xdut.xarray.xr14c11.q)={vdd * (1 - flip)} v(xdut.xarray.xr14c11.qb)={vdd * flip}
+ v(xdut.xarray.xr14c12.q)={vdd * flip} v(xdut.xarray.xr14c12.qb)={vdd * (1 - flip)} v(xdut.xarray.xr14c13.q)={vdd * (1 - flip)} v(xdut.xarray.xr14c13.qb)={vdd * flip} v(xdut.xarray.xr14c14.q)={vdd * flip} v(xdut.xarray.xr14c14.qb)={vdd * (1 - flip)} v(xdut.xarray.xr14c15.q)={vdd * (1 - flip)} v(xdut.xarray.xr14c15.qb)={vdd * flip}
.ic v(xdut.xarray.xr15c0.q)={vdd * (1 - flip)} v(xdut.xarray.xr15c0.qb)={vdd * flip} v(xdut.xarray.xr15c1.q)={vdd * flip} v(xdut.xarray.xr15c1.qb)={vdd * (1 - flip)} v(xdut.xarray.xr15c2.q)={vdd * (1 - flip)} v(xdut.xarray.xr15c2.qb)={vdd * flip} v(xdut.xarray.xr15c3.q)={vdd * flip} v(xdut.xarray.xr15c3.qb)={vdd * (1 - flip)}
+ v(xdut.xarray.xr15c4.q)={vdd * (1 - flip)} v(xdut.xarray.xr15c4.qb)={vdd * flip} v(xdut.xarray.xr15c5.q)={vdd * flip} v(xdut.xarray.xr15c5.qb)={vdd * (1 - flip)} v(xdut.xarray.xr15c6.q)={vdd * (1 - flip)} v(xdut.xarray.xr15c6.qb)={vdd * flip} v(xdut.xarray.xr15c7.q)={vdd * flip} v(xdut.xarray.xr15c7.qb)={vdd * (1 - flip)}
+ v(xdut.xarray.xr15c8.q)={vdd * (1 - flip)} v(xdut.xarray.xr15c8.qb)={vdd * flip} v(xdut.xarray.xr15c9.q)={vdd * flip} v(xdut.xarray.xr15c9.qb)={vdd * (1 - flip)} v(xdut.xarray.xr15c10.q)={vdd * (1 - flip)} v(xdut.xarray.xr15c10.qb)={vdd * flip} v(xdut.xarray.xr15c11.q)={vdd * flip} v(xdut.xarray.xr15c11.qb)={vdd * (1 - flip)}
+ v(xdut.xarray.xr15c12.q)={vdd * (1 - flip)} v(xdut.xarray.xr15c12.qb)={vdd * flip} v(xdut.xarray.xr15c13.q)={vdd * flip} v(xdut.xarray.xr15c13.qb)={vdd * (1 - flip)} v(xdut.xarray.xr15c14.q)={vdd * (1 - flip)} v(xdut.xarray.xr15c14.qb)={vdd * flip} v(xdut.xarray.xr15c15.q)={vdd * flip} v(xdut.xarray.xr15c15.qb)={vdd * (1 - flip)}

* output latches at the inverse of the word to be read
.ic v(xdut.xsense0.ql)={vdd * (1 - flip)} v(xdut.xsense0.qlb)={vdd * flip} v(xdut.xsense1.ql)={vdd * flip} v(xdut.xsense1.qlb)={vdd * (1 - flip)} v(xdut.xsense2.ql)={vdd * (1 - flip)} v(xdut.xsense2.qlb)={vdd * flip} v(xdut.xsense3.ql)={vdd * flip} v(xdut.xsense3.qlb)={vdd * (1 - flip)}
+ v(xdut.xsense4.ql)={vdd * (1 - flip)} v(xdut.xsense4.qlb)={vdd * flip} v(xdut.xsense5.ql)={vdd * flip} v(xdut.xsense5.qlb)={vdd * (1 - flip)} v(xdut.xsense6.ql)={vdd * (1 - flip)} v(xdut.xsense6.qlb)={vdd * flip} v(xdut.xsense7.ql)={vdd * flip} v(xdut.xsense7.qlb)={vdd * (1 - flip)}
+ v(xdut.xsense8.ql)={vdd * (1 - flip)} v(xdut.xsense8.qlb)={vdd * flip} v(xdut.xsense9.ql)={vdd * flip} v(xdut.xsense9.qlb)={vdd * (1 - flip)} v(xdut.xsense10.ql)={vdd * (1 - flip)} v(xdut.xsense10.qlb)={vdd * flip} v(xdut.xsense11.ql)={vdd * flip} v(xdut.xsense11.qlb)={vdd * (1 - flip)}
+ v(xdut.xsense12.ql)={vdd * (1 - flip)} v(xdut.xsense12.qlb)={vdd * flip} v(xdut.xsense13.ql)={vdd * flip} v(xdut.xsense13.qlb)={vdd * (1 - flip)} v(xdut.xsense14.ql)={vdd * (1 - flip)} v(xdut.xsense14.qlb)={vdd * flip} v(xdut.xsense15.ql)={vdd * flip} v(xdut.xsense15.qlb)={vdd * (1 - flip)}

.control
option acct
save v(vdd) v(wlen) v(sae) v(xdut.wl0) v(xdut.bl0) v(xdut.xarray.xr0c0.q) v(xdut.xarray.xr0c1.q) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* WL0 at half supply with the word line held open, then SAE 250 ps later
alterparam fire = 2.2n
reset
tran 5p 2.2n
meas tran supply find v(vdd) at=0.5n
let half = supply / 2
meas tran wl_open when v(xdut.wl0)=$&half rise=1
let fire = wl_open + 250p
alterparam fire = $&fire

set wrong = 0
foreach flip 0 1
    alterparam flip = $flip
    reset
    tran 5p 3n

    meas tran supply find v(vdd) at=0.5n
    let half = supply / 2
    let count = $wrong

    * the presets took: r0c0 and r0c1 at their levels before the word line opens
    meas tran cell0 find v(xdut.xarray.xr0c0.q) at=1.2n
    meas tran cell1 find v(xdut.xarray.xr0c1.q) at=1.2n
    if (cell0 > half) ne $flip
        let count = count + 1
    end
    if (cell1 > half) eq $flip
        let count = count + 1
    end

    * word 0: even columns hold flip, odd columns its inverse
    foreach column 0 2 4 6 8 10 12 14
        meas tran level find v(q$column) at=2.95n
        if (level > half) ne $flip
            let count = count + 1
        end
    end
    foreach column 1 3 5 7 9 11 13 15
        meas tran level find v(q$column) at=2.95n
        if (level > half) eq $flip
            let count = count + 1
        end
    end
    set wrong = "$&count"

    * swing and timing of the read 0 on BL0
    if $flip eq 0
        meas tran wl_half when v(xdut.wl0)=$&half rise=1
        meas tran sae_half when v(sae)=$&half rise=1
        meas tran bl_ready find v(xdut.bl0) at=1.2n
        meas tran bl_sae find v(xdut.bl0) when v(sae)=$&half rise=1
        let swing = 1000 * (bl_ready - bl_sae)
        let delay = 1e12 * (sae_half - wl_half)
        set swing_mv = "$&swing"
        set wl_to_sae_ps = "$&delay"
    end
end

echo "wrong_reads = $wrong"
echo "swing_mv = $swing_mv"
echo "wl_to_sae_ps = $wl_to_sae_ps"
rusage all
.endc

.end
