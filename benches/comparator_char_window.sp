* comparator_char_window: inputs around the flip point of sar_comparator whose Valid comes later than a bit allows
* A decision counts as in time when VALID and the output of the right side are above half the
* supply 1.0 ns after CLK rises. Binary searches above and below the flip point find the smallest
* inputs that decide in time.

.param vdd=1.8 vcm=0.9
vsup vdd 0 {vdd}
vcm cm 0 {vcm}
vdiff diff 0 0
ep inp cm diff 0 0.5
en inn cm diff 0 -0.5
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 4.95n 10n)
xdut inp inn clk outp outn valid vdd 0 sar_comparator
coutp outp 0 50f
coutn outn 0 50f
cvalid valid 0 50f

.control
* supply and allowed time, kept in the constants' plot
let supply = 0
let allowed = 1.0e-9
op
let supply = v(vdd)
destroy all
let half = supply / 2
let allowed_ns = allowed * 1e9
echo "allowed_ns = $&allowed_ns"

* flip point
let low = -0.01
let high = 0.01
let step = 0
while step < 12
  let middle = (low + high) / 2
  alter vdiff dc = $&middle
  tran 10p 5.4n
  meas tran trial_outp find v(outp) at=5.4n
  meas tran trial_outn find v(outn) at=5.4n
  if trial_outp > trial_outn
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let flip_low = low
let flip_high = high
let flip_low_mv = low * 1000
let flip_high_mv = high * 1000
echo "flip_low_mv = $&flip_low_mv"
echo "flip_high_mv = $&flip_high_mv"

* above the flip point: the search spans 40 mV, and its top must decide in time
let reach = 0.04
let low = flip_low
let high = flip_high + reach
let above_start_mv = low * 1000
let above_end_mv = high * 1000
echo "above_start_mv = $&above_start_mv"
echo "above_end_mv = $&above_end_mv"
let step = 0
while step < 12
  let middle = (low + high) / 2
  alter vdiff dc = $&middle
  tran 2p 1.7n
  meas tran trial_rise when v(clk) = $&half rise=1
  let deadline = trial_rise + allowed
  meas tran trial_valid find v(valid) at=$&deadline
  meas tran trial_side find v(outp) at=$&deadline
  if trial_valid > half & trial_side > half
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let above_low_mv = low * 1000
let above_high_mv = high * 1000
echo "above_low_mv = $&above_low_mv"
echo "above_high_mv = $&above_high_mv"

* below the flip point, the same with OUTN
let low = flip_low - reach
let high = flip_high
let below_start_mv = low * 1000
let below_end_mv = high * 1000
echo "below_start_mv = $&below_start_mv"
echo "below_end_mv = $&below_end_mv"
let step = 0
while step < 12
  let middle = (low + high) / 2
  alter vdiff dc = $&middle
  tran 2p 1.7n
  meas tran trial_rise when v(clk) = $&half rise=1
  let deadline = trial_rise + allowed
  meas tran trial_valid find v(valid) at=$&deadline
  meas tran trial_side find v(outn) at=$&deadline
  if trial_valid > half & trial_side > half
    let low = middle
  else
    let high = middle
  end
  destroy all
  let step = step + 1
end
let below_low_mv = low * 1000
let below_high_mv = high * 1000
echo "below_low_mv = $&below_low_mv"
echo "below_high_mv = $&below_high_mv"
.endc
.end
