replica bit-line fall at trim code 0

* The drawn replica column alone: RBL starts at VDD and floats, then RWL opens the five active
* tied cells. Its one other load is the fixed MIM that sets code 0 in rbltrim, repeated here as
* a kit device; the off trim switches add under 1 fF.

vdd vdd 0 {vdd}

xdut rbl rwl vdd 0 replica
xbase rbl 0 cap_cmim w=2.2e-6 l=2.2e-6

* an ideal 100 ps word-line edge
vrwl rwl 0 pwl(0 0 0.7n 0 0.8n {vdd})

* bit line precharged, then floating
.ic v(rbl)={vdd}

.control
save v(vdd) v(rbl) v(rwl)
tran 5p 1.5n

meas tran supply find v(vdd) at=0.1n
let half = supply / 2
meas tran rwl_half when v(rwl)=$&half rise=1
meas tran rbl_half when v(rbl)=$&half fall=1

let fall_ps = (rbl_half - rwl_half) * 1e12
echo "fall_ps = $&fall_ps"
.endc

.end
