trip point of the extracted sense amplifier against VREF

* One decision per run: while PREB is low, the amplifier samples VREF and BL is held at VREF plus an offset
* through a PMOS of the column's precharge size, so both inputs take the same step when PREB rises. BL then
* floats on the line's load and SAE fires. A bisection over the offset finds where Q turns from 0 to 1.

.param offset=0

vdd vdd 0 {vdd}
vref vref 0 {0.88 * vdd}

xdut bl vref preb sae q so vdd 0 senseamp
* Q drives 20 fF in the macro
cq q 0 20f
cso so 0 5f

* the line and its precharge device, set to its level instead of VDD
* 31.8 fF as CSAMPLE, behind a switch of MSAMPLE's size, so both inputs carry the same load
cbl bl 0 31.8f
vline line 0 {0.88 * vdd + offset}
xprecharge bl preb line vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1

vpreb preb 0 pwl(0 0 1n 0 1.1n {vdd})
vsae sae 0 pwl(0 0 1.5n 0 1.6n {vdd})

.control
save v(vdd) v(bl) v(vref) v(q) v(so)

* both ends of the window first, so a stuck amplifier cannot pass
alterparam offset = -0.1
reset
tran 5p 3n
meas tran supply find v(vdd) at=2.9n
meas tran q_low find v(q) at=2.9n
let half = supply / 2
set half = "$&half"
set q_low = "$&q_low"
alterparam offset = 0.1
reset
tran 5p 3n
meas tran q_high find v(q) at=2.9n
set q_high = "$&q_high"
let bracketed = ($q_low lt $half) and ($q_high gt $half)
set bracketed = "$&bracketed"

* ten halvings of the 200 mV window
set low = -0.1
set high = 0.1
repeat 10
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam offset = $middle
  reset
  tran 5p 3n
  let q_end = -1
  meas tran q_end find v(q) at=2.9n
  if q_end gt $half
    set high = $middle
  else
    set low = $middle
  end
end

let trip_mv = 1000 * ($low + $high) / 2
echo "bracketed = $bracketed"
echo "trip_mv = $&trip_mv"
.endc

.end
