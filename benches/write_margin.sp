* write margin of the bitcell, both sides, DC
* Margin: the highest bit-line level that still flips the cell, its word line at VDD.
*  WL side:  cell holds Q = 1, WL = VDD, WL2 = 0, BL swept down from VDD until Q flips to 0.
*  WL2 side: cell holds Q = 0, WL2 = VDD, WL = 0, BL swept down from VDD until QB flips to 0.
* One .dc sweep of s from 0 to 5 drives BL, WL and WL2 piecewise, so each point starts from the
* last one and the cell follows its stored branch; .nodeset picks Q = 1 at the first point.
*  s 0..1  WL = VDD, BL from VDD to 0: the WL-side write (Q 1 -> 0)
*  s 1..2  BL = 0, WL closes
*  s 2..3  both word lines closed, BL back to VDD (the cell keeps Q = 0)
*  s 3..4  BL = VDD, WL2 opens
*  s 4..5  WL2 = VDD, BL from VDD to 0: the WL2-side write (QB 1 -> 0)
* Each flip is looked for in its own window, so a cell that did not start or stay on the expected
* branch fails a measure, and a failed measure voids the run (margin_mv uses both).

xdut bl wl wl2 vdd 0 bitcell

vdd vdd 0 {vdd}
vs s 0 0
bbl bl 0 v={vdd*(v(s)<1 ? 1-v(s) : v(s)<2 ? 0 : v(s)<3 ? v(s)-2 : v(s)<4 ? 1 : 5-v(s))}
bwl wl 0 v={vdd*(v(s)<1 ? 1 : v(s)<2 ? 2-v(s) : 0)}
bwl2 wl2 0 v={vdd*(v(s)<3 ? 0 : v(s)<4 ? v(s)-3 : 1)}

.nodeset v(xdut.q)={vdd} v(xdut.qb)=0
* 0.5 mV steps of BL
.dc vs 0 5 {0.0005/vdd}

.meas dc q_start find v(xdut.q) at=0
.meas dc bl_wl find v(bl) when v(xdut.q)=v(xdut.qb) fall=1 from=0 to=1
.meas dc bl_wl2 find v(bl) when v(xdut.qb)=v(xdut.q) fall=1 from=4 to=5
.meas dc margin_wl_mv param='1000*bl_wl'
.meas dc margin_wl2_mv param='1000*bl_wl2'
.meas dc margin_mv param='1000*min(bl_wl, bl_wl2)'
.end
