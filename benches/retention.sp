* retention: standby current of the whole macro by block, fast corner

.include spice/rowdec.spice
.include spice/timing.spice
.include spice/wispram.spice
.include benches/retention_ic.spice

xdut clk ce we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ trim0 trim1 trim2 refen vdda vddr vddf vddd vddc vdds vddt vddv 0 wispram_core

* output latches holding the inverse of word 0
.ic v(xdut.xsa0.ql)={vdd} v(xdut.xsa0.qlb)={0}
.ic v(xdut.xsa1.ql)={0} v(xdut.xsa1.qlb)={vdd}
.ic v(xdut.xsa2.ql)={vdd} v(xdut.xsa2.qlb)={0}
.ic v(xdut.xsa3.ql)={0} v(xdut.xsa3.qlb)={vdd}
.ic v(xdut.xsa4.ql)={vdd} v(xdut.xsa4.qlb)={0}
.ic v(xdut.xsa5.ql)={0} v(xdut.xsa5.qlb)={vdd}
.ic v(xdut.xsa6.ql)={vdd} v(xdut.xsa6.qlb)={0}
.ic v(xdut.xsa7.ql)={0} v(xdut.xsa7.qlb)={vdd}
.ic v(xdut.xsa8.ql)={vdd} v(xdut.xsa8.qlb)={0}
.ic v(xdut.xsa9.ql)={0} v(xdut.xsa9.qlb)={vdd}
.ic v(xdut.xsa10.ql)={vdd} v(xdut.xsa10.qlb)={0}
.ic v(xdut.xsa11.ql)={0} v(xdut.xsa11.qlb)={vdd}
.ic v(xdut.xsa12.ql)={vdd} v(xdut.xsa12.qlb)={0}
.ic v(xdut.xsa13.ql)={0} v(xdut.xsa13.qlb)={vdd}
.ic v(xdut.xsa14.ql)={vdd} v(xdut.xsa14.qlb)={0}
.ic v(xdut.xsa15.ql)={0} v(xdut.xsa15.qlb)={vdd}

* one supply a block
vdda vdda 0 pwl(0 0 20n {vdd})
vddr vddr 0 pwl(0 0 20n {vdd})
vddf vddf 0 pwl(0 0 20n {vdd})
vddd vddd 0 pwl(0 0 20n {vdd})
vddc vddc 0 pwl(0 0 20n {vdd})
vdds vdds 0 pwl(0 0 20n {vdd})
vddt vddt 0 pwl(0 0 20n {vdd})
vddv vddv 0 pwl(0 0 20n {vdd})

* One write of word 0's checkerboard 100 ns after the ramp, so that the last access is a write
* and the WE flop holds 1; then CE and REFEN fall and CLK stays low. REFEN rises again at 4 us,
* and word 0 is read 100 ns later, into output latches set to its inverse.
vclk clk_src 0 pwl(0 0 124.95n 0 125.05n {vdd} 129.95n {vdd} 130.05n 0 4104.95n 0 4105.05n {vdd} 4109.95n {vdd} 4110.05n 0)
rclk clk_src clk 2k
vce ce_src 0 pwl(0 0 119.95n 0 120.05n {vdd} 129.95n {vdd} 130.05n 0 4099.95n 0 4100.05n {vdd} 4109.95n {vdd} 4110.05n 0)
rce ce_src ce 2k
vwe we_src 0 pwl(0 0 119.95n 0 120.05n {vdd} 4099.95n {vdd} 4100.05n 0)
rwe we_src we 2k
vrefen refen_src 0 pwl(0 0 20n {vdd} 149.95n {vdd} 150.05n 0 3999.95n 0 4000.05n {vdd})
rrefen refen_src refen 2k
va0 a0_src 0 0
ra0 a0_src a0 2k
va1 a1_src 0 0
ra1 a1_src a1 2k
va2 a2_src 0 0
ra2 a2_src a2 2k
va3 a3_src 0 0
ra3 a3_src a3 2k
vd0 d0_src 0 0
rd0 d0_src d0 2k
vd1 d1_src 0 pwl(0 0 119.95n 0 120.05n {vdd})
rd1 d1_src d1 2k
vd2 d2_src 0 0
rd2 d2_src d2 2k
vd3 d3_src 0 pwl(0 0 119.95n 0 120.05n {vdd})
rd3 d3_src d3 2k
vd4 d4_src 0 0
rd4 d4_src d4 2k
vd5 d5_src 0 pwl(0 0 119.95n 0 120.05n {vdd})
rd5 d5_src d5 2k
vd6 d6_src 0 0
rd6 d6_src d6 2k
vd7 d7_src 0 pwl(0 0 119.95n 0 120.05n {vdd})
rd7 d7_src d7 2k
vd8 d8_src 0 0
rd8 d8_src d8 2k
vd9 d9_src 0 pwl(0 0 119.95n 0 120.05n {vdd})
rd9 d9_src d9 2k
vd10 d10_src 0 0
rd10 d10_src d10 2k
vd11 d11_src 0 pwl(0 0 119.95n 0 120.05n {vdd})
rd11 d11_src d11 2k
vd12 d12_src 0 0
rd12 d12_src d12 2k
vd13 d13_src 0 pwl(0 0 119.95n 0 120.05n {vdd})
rd13 d13_src d13 2k
vd14 d14_src 0 0
rd14 d14_src d14 2k
vd15 d15_src 0 pwl(0 0 119.95n 0 120.05n {vdd})
rd15 d15_src d15 2k
vt0 trim0_src 0 0
rt0 trim0_src trim0 2k
vt1 trim1_src 0 0
rt1 trim1_src trim1 2k
vt2 trim2_src 0 0
rt2 trim2_src trim2 2k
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

.save i(vdda) i(vddr) i(vddf) i(vddd) i(vddc) i(vdds) i(vddt) i(vddv) v(xdut.vddhd) v(xdut.vddht) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.wl2_0) v(xdut.wl2_1) v(xdut.wl2_2) v(xdut.wl2_3) v(xdut.wl2_4) v(xdut.wl2_5) v(xdut.wl2_6) v(xdut.wl2_7) v(xdut.wl2_8) v(xdut.wl2_9) v(xdut.wl2_10) v(xdut.wl2_11) v(xdut.wl2_12) v(xdut.wl2_13) v(xdut.wl2_14) v(xdut.wl2_15) v(xdut.rwl) v(xdut.sae) v(xdut.preb) v(xdut.wlen) v(xdut.wl2en) v(xdut.w0en) v(xdut.w1en) v(xdut.xtim.actd) v(xdut.xtim.t1)
* The header's rail sags for about 2 us after REFEN falls, supplied by its own capacitance, and
* the periphery current reads low until it settles, so the currents are taken from 3.5 us on.
.tran 1n 4.12u 0 5n uic

* settled standby, from 3.35 us after REFEN fell
.meas tran array_ua avg par('-1e6*i(vdda)') from=3.5u to=4u
.meas tran replica_ua avg par('-1e6*i(vddr)') from=3.5u to=4u
.meas tran flops_ua avg par('-1e6*i(vddf)') from=3.5u to=4u
.meas tran decoder_ua avg par('-1e6*i(vddd)') from=3.5u to=4u
.meas tran columns_ua avg par('-1e6*i(vddc)') from=3.5u to=4u
.meas tran amplifiers_ua avg par('-1e6*i(vdds)') from=3.5u to=4u
.meas tran timing_ua avg par('-1e6*i(vddt)') from=3.5u to=4u
.meas tran periphery_ua param='flops_ua + decoder_ua + columns_ua + amplifiers_ua + timing_ua'
.meas tran reference_ua avg par('-1e6*i(vddv)') from=3.5u to=4u
.meas tran current_ua param='array_ua + replica_ua + periphery_ua + reference_ua'
.meas tran periphery_early_ua avg par('(-1e6*(i(vddf)+i(vddd)+i(vddc)+i(vdds)+i(vddt)))') from=3.5u to=3.75u
.meas tran periphery_late_ua avg par('(-1e6*(i(vddf)+i(vddd)+i(vddc)+i(vdds)+i(vddt)))') from=3.75u to=4u
.meas tran periphery_drift_na param='1000*abs(periphery_late_ua - periphery_early_ua)'

* gated rails: their levels, the larger drift over the window, and the highest gated output
.meas tran rail_start find v(xdut.vddht) at=3.5u
.meas tran rail_v find v(xdut.vddht) at=4u
.meas tran rail_decoder_start find v(xdut.vddhd) at=3.5u
.meas tran rail_decoder_v find v(xdut.vddhd) at=4u
.meas tran rail_drift_mv param='1000*max(abs(rail_v - rail_start), abs(rail_decoder_v - rail_decoder_start))'
.meas tran gated_high_v max par('max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(v(xdut.wl0),v(xdut.wl1)),v(xdut.wl2)),v(xdut.wl3)),v(xdut.wl4)),v(xdut.wl5)),v(xdut.wl6)),v(xdut.wl7)),v(xdut.wl8)),v(xdut.wl9)),v(xdut.wl10)),v(xdut.wl11)),v(xdut.wl12)),v(xdut.wl13)),v(xdut.wl14)),v(xdut.wl15)),v(xdut.wl2_0)),v(xdut.wl2_1)),v(xdut.wl2_2)),v(xdut.wl2_3)),v(xdut.wl2_4)),v(xdut.wl2_5)),v(xdut.wl2_6)),v(xdut.wl2_7)),v(xdut.wl2_8)),v(xdut.wl2_9)),v(xdut.wl2_10)),v(xdut.wl2_11)),v(xdut.wl2_12)),v(xdut.wl2_13)),v(xdut.wl2_14)),v(xdut.wl2_15)),v(xdut.rwl)),v(xdut.sae)),v(xdut.preb)),v(xdut.wlen)),v(xdut.wl2en)),v(xdut.w0en)),v(xdut.w1en)),v(xdut.xtim.actd)),v(xdut.xtim.t1))') from=3.5u to=4u
.meas tran gated_high_mv param='1000*gated_high_v'

* the read of word 0 after standby: Q bits at the stored word, each of which had to flip
.meas tran wake_bits find par('(v(q0)<vdd/2) + (v(q1)>vdd/2) + (v(q2)<vdd/2) + (v(q3)>vdd/2) + (v(q4)<vdd/2) + (v(q5)>vdd/2) + (v(q6)<vdd/2) + (v(q7)>vdd/2) + (v(q8)<vdd/2) + (v(q9)>vdd/2) + (v(q10)<vdd/2) + (v(q11)>vdd/2) + (v(q12)<vdd/2) + (v(q13)>vdd/2) + (v(q14)<vdd/2) + (v(q15)>vdd/2)') at=4.115u
.end
