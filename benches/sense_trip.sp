sense amplifier trip point on a floating bit line, with the resistor reference

* The bit line is a floating line with the array's 8.6 fF and a real column, precharged through
* the column's PMOS. After
* precharge releases, a current pulse of fixed width stands in for the cell and sets the line's
* level, then the line floats until SAE fires, so the amplifier's kickback acts on it in full.
* Levels are counted from VDD: the release step that the precharge PMOS puts on the line is
* taken out, because the local reference sample takes the same step from its own PMOS.
* Each level is read twice, once after a read 0 and once after a read 1, so Q must change in
* one of the two, and a decision that leans on the old Q shows up as two trip points.

.param itest=0 ireset=0

vdd vdd 0 {vdd}

* reference and amplifier under test
xreference vref refen vdd 0 vref
xsense bl vref preb sae q so vdd 0 senseamp
xqload q 0 cparasitic c=20f

* bit line: the array's wire and junctions, then the column with its write stacks off
xline bl 0 cparasitic c=8.6f
xcolumn bl preb 0 0 0 0 vdd 0 column

* cycles at 0, 5, 10 and 15 ns: read 0, test, read 1, test
ibl bl 0 pwl(0 0 1.2n 0 1.22n {ireset} 1.52n {ireset} 1.54n 0
+ 6.2n 0 6.22n {itest} 6.52n {itest} 6.54n 0
+ 16.2n 0 16.22n {itest} 16.52n {itest} 16.54n 0)

* controls, 2 kOhm and 100 ps edges
vrefen refen_source 0 {vdd}
rrefen refen_source refen 2k
vpreb preb_source 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 6n 0 6.1n {vdd} 8n {vdd} 8.1n 0
+ 11n 0 11.1n {vdd} 13n {vdd} 13.1n 0 16n 0 16.1n {vdd} 18n {vdd} 18.1n 0)
rpreb preb_source preb 2k
vsae sae_source 0 pwl(0 0 2n 0 2.1n {vdd} 3n {vdd} 3.1n 0 7n 0 7.1n {vdd} 8n {vdd} 8.1n 0
+ 12n 0 12.1n {vdd} 13n {vdd} 13.1n 0 17n 0 17.1n {vdd} 18n {vdd} 18.1n 0)
rsae sae_source sae 2k

.control
save v(vdd) v(bl) v(vref) v(q) v(so) v(xsense.sob) v(xsense.sample) v(sae)

* Vectors made before the first run sit in the constant plot and survive "destroy all",
* which drops each run's plot so that a failed measure cannot reuse an old value.
let supply = 0
let half = 0
let step = 0
let sample_step = 0
let ratio = 0
let reference = 0
let free = 0
let slope = 0
let read0_current = 0
let test_current = 0
let last_zero_a = -1
let first_one_a = 1
let last_zero_b = -1
let first_one_b = 1
let errors = 0
let resolve = 0
let delay = 0
let read1_ok = 0
let k = -10

* A +3 sigma threshold shift of the BL-side input device (W 1.8 um, L 0.2 um, 3.9 mV um)
* acts as the same lowering of the bit line, so it is added to the droop of a line whose
* cell stores 1.
let sigma = 3.9m / sqrt(1.8 * 0.2)
let droop = 10m

* release step and reference, with no test current
alterparam ireset = 0
alterparam itest = 0
reset
tran 5p 20n
meas tran m_supply find v(vdd) at=6.9n
meas tran m_released find v(bl) at=7n
meas tran m_sampled find v(xsense.sample) at=7n
meas tran m_reference find v(vref) at=7n
let supply = m_supply
let half = m_supply / 2
let step = m_released - m_supply
let sample_step = m_sampled - m_reference
let reference = m_reference
let ratio = m_reference / m_supply
let free = m_released - m_reference

* level against test current
destroy all
alterparam itest = 10u
reset
tran 5p 20n
meas tran m_level find v(bl) at=7n
let slope = (free + reference - m_level) / 10u
let read0_current = (free - step + 150m) / slope

* sweep the level in 5 mV steps
while k le 10
  destroy all
  let test_current = (free - step - 5m * k) / slope
  alterparam itest = $&test_current
  alterparam ireset = $&read0_current
  reset
  tran 5p 20n
  meas tran m_bl find v(bl) at=7n
  meas tran m_vref find v(vref) at=7n
  meas tran m_after_zero find v(q) at=5.9n
  meas tran m_first find v(q) at=9.9n
  meas tran m_after_one find v(q) at=15.9n
  meas tran m_second find v(q) at=19.9n
  let level = m_bl - step - m_vref
  if m_after_zero gt half
    let errors = errors + 1
  end
  if m_after_one lt half
    let errors = errors + 1
  end
  if m_first gt half
    if level lt first_one_a
      let first_one_a = level
    end
  else
    if level gt last_zero_a
      let last_zero_a = level
    end
  end
  if m_second gt half
    if level lt first_one_b
      let first_one_b = level
    end
  else
    if level gt last_zero_b
      let last_zero_b = level
    end
  end
  if abs(k) eq 4
    let apart = abs(v(so) - v(xsense.sob))
    meas tran m_sae_first when v(sae)=$&half rise=2
    meas tran m_sae_second when v(sae)=$&half rise=4
    meas tran m_resolved_first when apart=$&half td=7n cross=1
    meas tran m_resolved_second when apart=$&half td=17n cross=1
    let resolve = max(resolve, m_resolved_first - m_sae_first)
    let resolve = max(resolve, m_resolved_second - m_sae_second)
    if m_first gt half
      meas tran m_q when v(q)=$&half td=7n cross=1
      let delay = max(delay, m_q - m_sae_first)
    end
    if m_second lt half
      meas tran m_q when v(q)=$&half td=17n cross=1
      let delay = max(delay, m_q - m_sae_second)
    end
  end
  let k = k + 1
end

* read 1 at the lowest level that a cell storing 1 leaves, less 3 sigma of the input device
destroy all
let test_current = (droop + 3 * sigma) / slope
alterparam itest = $&test_current
alterparam ireset = $&read0_current
reset
tran 5p 20n
meas tran m_first find v(q) at=9.9n
meas tran m_second find v(q) at=19.9n
let read1_ok = (m_first gt half) and (m_second gt half)

let trip_after_zero_mv = 1000 * (last_zero_a + first_one_a) / 2
let trip_after_one_mv = 1000 * (last_zero_b + first_one_b) / 2
let trip_mv = (trip_after_zero_mv + trip_after_one_mv) / 2
let trip_raw_mv = trip_mv + 1000 * step
let monotonic = (last_zero_a lt first_one_a) and (last_zero_b lt first_one_b)
let release_mv = 1000 * step
let sample_mv = 1000 * sample_step
let resolve_ps = resolve * 1e12
let q_ps = delay * 1e12
echo "trip_mv = $&trip_mv"
echo "trip_after_zero_mv = $&trip_after_zero_mv"
echo "trip_after_one_mv = $&trip_after_one_mv"
echo "trip_raw_mv = $&trip_raw_mv"
echo "monotonic = $&monotonic"
echo "sequence_errors = $&errors"
echo "release_mv = $&release_mv"
echo "sample_mv = $&sample_mv"
echo "resolve_ps = $&resolve_ps"
echo "q_ps = $&q_ps"
echo "read1_ok = $&read1_ok"
echo "vref_ratio = $&ratio"
.endc

.end
