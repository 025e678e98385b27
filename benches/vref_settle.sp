reference settling after a supply ramp and after REFEN rises

* VDD ramps from 0 in 1 us with REFEN high, and settling is counted from the end of the ramp.
* REFEN then falls at 2 us, rises again at 3 us, and settling is counted from its 50 % point.
* The settled level is VREF at 3.6 us, and settled means within 1 mV of it.

vdd vdd 0 pwl(0 0 1u {vdd})

xreference vref refen vdd 0 vref

* the 16 amplifiers and the replica's dummy, sampling VREF as they do while precharge is on
xsample0 vdd vref 0 0 q0 so0 vdd 0 senseamp
xsample1 vdd vref 0 0 q1 so1 vdd 0 senseamp
xsample2 vdd vref 0 0 q2 so2 vdd 0 senseamp
xsample3 vdd vref 0 0 q3 so3 vdd 0 senseamp
xsample4 vdd vref 0 0 q4 so4 vdd 0 senseamp
xsample5 vdd vref 0 0 q5 so5 vdd 0 senseamp
xsample6 vdd vref 0 0 q6 so6 vdd 0 senseamp
xsample7 vdd vref 0 0 q7 so7 vdd 0 senseamp
xsample8 vdd vref 0 0 q8 so8 vdd 0 senseamp
xsample9 vdd vref 0 0 q9 so9 vdd 0 senseamp
xsample10 vdd vref 0 0 q10 so10 vdd 0 senseamp
xsample11 vdd vref 0 0 q11 so11 vdd 0 senseamp
xsample12 vdd vref 0 0 q12 so12 vdd 0 senseamp
xsample13 vdd vref 0 0 q13 so13 vdd 0 senseamp
xsample14 vdd vref 0 0 q14 so14 vdd 0 senseamp
xsample15 vdd vref 0 0 q15 so15 vdd 0 senseamp
xdummy vdd vref 0 0 qd sod vdd 0 senseamp

* REFEN from a supply of its own, 2 kOhm and 100 ps edges
vrefen refen_source 0 pwl(0 0 1u {vdd} 2u {vdd} 2.0001u 0 3u 0 3.0001u {vdd})
rrefen refen_source refen 2k

.control
save v(vdd) v(vref) v(refen) i(vdd)
tran 0.5n 3.6u 0 0.5n

meas tran supply find v(vdd) at=3.6u
meas tran settled find v(vref) at=3.6u
meas tran standby find i(vdd) at=2.9u
let low = settled - 1m
let high = settled + 1m
let half = supply / 2

* after the ramp VREF lags below its level, after REFEN it comes down from VDD
meas tran ramp_done when v(vref)=$&low rise=last
meas tran refen_up when v(refen)=$&half rise=2
meas tran refen_done when v(vref)=$&high fall=last

let settle_ramp_ns = max(0, ramp_done - 1u) * 1e9
let settle_refen_ns = (refen_done - refen_up) * 1e9
let vref_ratio = settled / supply
let standby_na = abs(standby) * 1e9
echo "settle_ramp_ns = $&settle_ramp_ns"
echo "settle_refen_ns = $&settle_refen_ns"
echo "vref_ratio = $&vref_ratio"
echo "standby_na = $&standby_na"
.endc

.end
