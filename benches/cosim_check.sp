March C- controller through d_cosim, against a stand-in memory

* Run from the folder that holds march_cosim.so and the stand-in's compiled Icarus file
* (standin), since d_cosim opens both relative to the working folder. The stand-in reads
* mixed data right from code 3 up and solid data from code 1 up, so the sweep must return 4.
* Phases of 2.24 us (a sweep 8.64 us) at fixed times, each read out in its last 320 ns. Phases 1
* to 6 run the whole March, phases 7 to 12 one element or a range on the checkerboard, each from
* what the phase before it left in the stand-in:
*   1 solid, code 4                     2 checkerboard, code 4
*   3 solid, code 2                     4 checkerboard, code 2
*   5 solid, code 4, word 9 stuck       6 sweep
*   7 element 0 alone, code 4           8 element 1 alone, code 4
*   9 elements 2 to 5, code 4           10 element 3 alone, code 2 (starts at word 15)
*   11 elements 4 to 5, code 4, stuck   12 elements 3 to 5, code 2
*   13 sweep, with part high and element 2 set, which it must ignore

* clock, 50 % at 2.05 ns (rising) and 7.05 ns (falling) plus k 10 ns
vclk clk 0 pulse(0 1.2 2n 100p 100p 4.9n 10n)
vrst rst_n 0 pwl(0 0 30n 0 30.1n 1.2)

* test inputs
vsweep sweep 0 pwl(0 0 11520n 0 11520.1n 1.2 20160n 1.2 20160.1n 0 33600n 0 33600.1n 1.2)
vcheckerboard checkerboard 0 pwl(0 0 2560n 0 2560.1n 1.2 4800n 1.2 4800.1n 0 7040n 0 7040.1n 1.2
+ 9280n 1.2 9280.1n 0 20160n 0 20160.1n 1.2)
vcode2 code2 0 pwl(0 0 320n 0 320.1n 1.2 4800n 1.2 4800.1n 0 9280n 0 9280.1n 1.2 11520n 1.2
+ 11520.1n 0 20160n 0 20160.1n 1.2 26880n 1.2 26880.1n 0 29120n 0 29120.1n 1.2 31360n 1.2
+ 31360.1n 0)
vcode1 code1 0 pwl(0 0 4800n 0 4800.1n 1.2 9280n 1.2 9280.1n 0 26880n 0 26880.1n 1.2 29120n 1.2
+ 29120.1n 0 31360n 0 31360.1n 1.2 33600n 1.2 33600.1n 0)
vcode0 code0 0 0
vstuck stuck 0 pwl(0 0 9280n 0 9280.1n 1.2 11520n 1.2 11520.1n 0 29120n 0 29120.1n 1.2 31360n 1.2
+ 31360.1n 0)
vstart start 0 pwl(0 0 340n 0 340.1n 1.2 380n 1.2 380.1n 0 2580n 0 2580.1n 1.2 2620n 1.2
+ 2620.1n 0 4820n 0 4820.1n 1.2 4860n 1.2 4860.1n 0 7060n 0 7060.1n 1.2 7100n 1.2 7100.1n 0
+ 9300n 0 9300.1n 1.2 9340n 1.2 9340.1n 0 11540n 0 11540.1n 1.2 11580n 1.2 11580.1n 0
+ 20180n 0 20180.1n 1.2 20220n 1.2 20220.1n 0 22420n 0 22420.1n 1.2 22460n 1.2 22460.1n 0
+ 24660n 0 24660.1n 1.2 24700n 1.2 24700.1n 0 26900n 0 26900.1n 1.2 26940n 1.2 26940.1n 0
+ 29140n 0 29140.1n 1.2 29180n 1.2 29180.1n 0 31380n 0 31380.1n 1.2 31420n 1.2 31420.1n 0
+ 33620n 0 33620.1n 1.2 33660n 1.2 33660.1n 0)

* part and element, set at the start of phases 7 to 13
vpart part 0 pwl(0 0 20160n 0 20160.1n 1.2 24640n 1.2 24640.1n 0 26880n 0 26880.1n 1.2 29120n 1.2
+ 29120.1n 0 33600n 0 33600.1n 1.2)
velement2 element2 0 pwl(0 0 29120n 0 29120.1n 1.2 31360n 1.2 31360.1n 0)
velement1 element1 0 pwl(0 0 24640n 0 24640.1n 1.2 29120n 1.2 29120.1n 0 31360n 0 31360.1n 1.2)
velement0 element0 0 pwl(0 0 22400n 0 22400.1n 1.2 24640n 1.2 24640.1n 0 26880n 0 26880.1n 1.2
+ 29120n 1.2 29120.1n 0 31360n 0 31360.1n 1.2 33600n 1.2 33600.1n 0)

* report select, stepping 0 to 7 every 40 ns
vview0 view0 0 pulse(0 1.2 40n 100p 100p 39.9n 80n)
vview1 view1 0 pulse(0 1.2 80n 100p 100p 79.9n 160n)
vview2 view2 0 pulse(0 1.2 160n 100p 100p 159.9n 320n)

* controller
acontrol_in [part element2 element1 element0 view2 view1 view0 clk rst_n start sweep checkerboard
+ code2 code1 code0 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [dpart delement2 delement1 delement0 dview2 dview1 dview0 dclk drst dstart dsweep dcheckerboard
+ dcode2 dcode1 dcode0 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] adc
acontrol [dpart delement2 delement1 delement0 dview2 dview1 dview0 dclk drst dstart dsweep dcheckerboard
+ dcode2 dcode1 dcode0 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [drep3 drep2 drep1 drep0 dno_guard dfail dpass dtrim2 dtrim1 dtrim0 dce dwe da3 da2 da1 da0
+ dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] control
acontrol_out [drep3 drep2 drep1 drep0 dno_guard dfail dpass dtrim2 dtrim1 dtrim0 dce dwe
+ da3 da2 da1 da0 dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+ [rep3 rep2 rep1 rep0 no_guard fail pass trim2_drive trim1_drive trim0_drive ce_drive we_drive
+ a3_drive a2_drive a1_drive a0_drive d15_drive d14_drive d13_drive d12_drive d11_drive
+ d10_drive d9_drive d8_drive d7_drive d6_drive d5_drive d4_drive d3_drive d2_drive d1_drive
+ d0_drive] dac
.model control d_cosim(simulation="./march_cosim.so" delay=100p)

* macro pins, 2 kOhm and 20 fF
.subckt pin drive pin
rdrive drive pin 2k
cpin pin 0 20f
.ends
xtrim2 trim2_drive trim2 pin
xtrim1 trim1_drive trim1 pin
xtrim0 trim0_drive trim0 pin
xce ce_drive ce pin
xwe we_drive we pin
xa3 a3_drive a3 pin
xa2 a2_drive a2 pin
xa1 a1_drive a1 pin
xa0 a0_drive a0 pin
xd15 d15_drive d15 pin
xd14 d14_drive d14 pin
xd13 d13_drive d13 pin
xd12 d12_drive d12 pin
xd11 d11_drive d11 pin
xd10 d10_drive d10 pin
xd9 d9_drive d9 pin
xd8 d8_drive d8 pin
xd7 d7_drive d7 pin
xd6 d6_drive d6 pin
xd5 d5_drive d5 pin
xd4 d4_drive d4 pin
xd3 d3_drive d3 pin
xd2 d2_drive d2 pin
xd1 d1_drive d1 pin
xd0 d0_drive d0 pin

* stand-in memory
amemory_in [stuck trim2 trim1 trim0 clk ce we a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [mstuck mtrim2 mtrim1 mtrim0 mclk mce mwe ma3 ma2 ma1 ma0
+ md15 md14 md13 md12 md11 md10 md9 md8 md7 md6 md5 md4 md3 md2 md1 md0] adc
amemory [mstuck mtrim2 mtrim1 mtrim0 mclk mce mwe ma3 ma2 ma1 ma0
+ md15 md14 md13 md12 md11 md10 md9 md8 md7 md6 md5 md4 md3 md2 md1 md0]
+ [mq15 mq14 mq13 mq12 mq11 mq10 mq9 mq8 mq7 mq6 mq5 mq4 mq3 mq2 mq1 mq0] memory
amemory_out [mq15 mq14 mq13 mq12 mq11 mq10 mq9 mq8 mq7 mq6 mq5 mq4 mq3 mq2 mq1 mq0]
+ [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] dac
* Two d_cosim instances with the same irreversible value crash ngspice 45 during setup, so
* the stand-in takes 2. It runs in Icarus because a second Verilator library would bind to
* the first one's model code.
.model memory d_cosim(simulation="ivlng" sim_args=["standin"] delay=100p irreversible=2)
cq15 q15 0 20f
cq14 q14 0 20f
cq13 q13 0 20f
cq12 q12 0 20f
cq11 q11 0 20f
cq10 q10 0 20f
cq9 q9 0 20f
cq8 q8 0 20f
cq7 q7 0 20f
cq6 q6 0 20f
cq5 q5 0 20f
cq4 q4 0 20f
cq3 q3 0 20f
cq2 q2 0 20f
cq1 q1 0 20f
cq0 q0 0 20f

* bridges, one threshold at half supply and 100 ps each way
.model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p)
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=100p t_fall=100p)

.control
set num_threads=1
option noinit
save clk ce we a0 d0 q0 trim2 trim1 trim0 pass fail no_guard rep3 rep2 rep1 rep0
tran 0.5n 42.24u

* macro pins in transition, by time after the last falling edge of CLK
let after_fall = time - 7.05n - 10n*floor((time - 7.05n)/10n)
let moving = 0*time
foreach pin ce we a0 d0 trim0
  let moving = moving + ((v($pin) gt 0.12) and (v($pin) lt 1.08))
end
let moving = moving gt 0
let launch_first = vecmin(after_fall*moving + 10n*(1 - moving))
let launch_last = vecmax(after_fall*moving)
echo "pins ce, we, a0, d0 and trim0 move from $&launch_first to $&launch_last s after a falling edge"
let errors = launch_last gt 4n

* first run, from the first launch to pass
meas tran t_ce when v(ce)=0.6 rise=1
meas tran t_pass when v(pass)=0.6 rise=1
let first_run = (t_pass - t_ce)/10n
echo "first run: $&first_run clock periods from the first launch to pass"

* results at the end of each phase, read in 10 ns windows
compose ends values 2.56u 4.8u 7.04u 9.28u 11.52u 20.16u 22.4u 24.64u 26.88u 29.12u 31.36u 33.6u 42.24u
compose want_pass values 1 1 1 0 0 1 1 1 1 0 0 0 1
compose want_trim values 4 4 2 2 4 4 4 4 4 2 4 2 4
compose want_first values 0 0 0 0 9 0 0 0 0 15 9 15 0
compose want_fails values 0 0 0 80 3 240 0 0 0 16 1 48 240
compose want_cycles values 161 161 161 161 161 805 17 33 113 33 49 81 805
let nibble = vector(8)
let phase = 0
while phase < 13
  let t_end = ends[phase]
  let window = (time gt t_end - 20n) and (time lt t_end - 10n)
  let passed = vecmax(v(pass)*window) gt 0.6
  let failed = vecmax(v(fail)*window) gt 0.6
  let no_guard_flag = vecmax(v(no_guard)*window) gt 0.6
  let code = 4*(vecmax(v(trim2)*window) gt 0.6) + 2*(vecmax(v(trim1)*window) gt 0.6)
  let code = code + (vecmax(v(trim0)*window) gt 0.6)
  let view = 0
  while view < 8
    let window = (time gt t_end - 305n + 40n*view) and (time lt t_end - 295n + 40n*view)
    let bits = 8*(vecmax(v(rep3)*window) gt 0.6) + 4*(vecmax(v(rep2)*window) gt 0.6)
    let nibble[view] = bits + 2*(vecmax(v(rep1)*window) gt 0.6) + (vecmax(v(rep0)*window) gt 0.6)
    let view = view + 1
  end
  let number = phase + 1
  let fail_address = nibble[0]
  let fail_count = nibble[1] + 16*nibble[2] + 256*nibble[3]
  let cycles = nibble[4] + 16*nibble[5] + 256*nibble[6]
  let no_code = floor(nibble[7]/2)
  let done = nibble[7] - 2*no_code
  let wrong = (done ne 1) or (passed ne want_pass[phase]) or (failed eq want_pass[phase])
  let wrong = wrong or (code ne want_trim[phase]) or (fail_address ne want_first[phase])
  let wrong = wrong or (fail_count ne want_fails[phase]) or (cycles ne want_cycles[phase])
  let wrong = wrong or (no_guard_flag ne 0) or (no_code ne 0)
  let errors = errors + wrong
  echo "phase $&number: done $&done pass $&passed fail $&failed trim $&code no_guard $&no_guard_flag no_code $&no_code first_fail $&fail_address fails $&fail_count cycles $&cycles"
  let phase = phase + 1
end
echo "errors $&errors"
if errors ne 0
  quit 1
end
.endc

.end
