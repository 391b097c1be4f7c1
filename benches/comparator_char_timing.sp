* comparator_char_timing: decision and clear times of sar_comparator above its flip point
* The flip point comes from a 12-step binary search, and each input is applied above it.
* OUTP, OUTN and VALID carry the wiring and gate load of the logic macro's pins.

.param vdd=1.8 vcm=0.9
vsup vdd 0 {vdd}
vcm cm 0 {vcm}
vdiff diff 0 0
ep inp cm diff 0 0.5
en inn cm diff 0 -0.5
* a long evaluation, so that a slow decision still comes while CLK is high
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 4.95n 10n)
xdut inp inn clk outp outn valid vdd 0 sar_comparator
coutp outp 0 50f
coutn outn 0 50f
cvalid valid 0 50f

.control
* supply and LSB, kept in the constants' plot
let supply = 0
let lsb = 1.953e-3
op
let supply = v(vdd)
destroy all

* flip point
let low = -0.01
let high = 0.01
let search_low_mv = low * 1000
let search_high_mv = high * 1000
echo "search_low_mv = $&search_low_mv"
echo "search_high_mv = $&search_high_mv"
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
let flip_low_mv = low * 1000
let flip_high_mv = high * 1000
echo "flip_low_mv = $&flip_low_mv"
echo "flip_high_mv = $&flip_high_mv"
let flip = (low + high) / 2

* decision and clear times
let half = supply / 2
set tags = ( lsb0p1 lsb0p5 lsb1 lsb10 )
compose sizes values 0.1 0.5 1 10
let index = 0
while index < 4
  let input = flip + sizes[index] * lsb
  let position = index + 1
  alter vdiff dc = $&input
  tran 2p 8n
  meas tran clk_rise when v(clk) = $&half rise=1
  meas tran clk_fall when v(clk) = $&half fall=1
  meas tran valid_rise when v(valid) = $&half rise=1
  meas tran valid_fall when v(valid) = $&half fall=1
  meas tran outp_end find v(outp) at=5.4n
  meas tran outn_end find v(outn) at=5.4n
  let decision_ps = (valid_rise - clk_rise) * 1e12
  let clear_ps = (valid_fall - clk_fall) * 1e12
  echo "decision_ps_$tags[$&position] = $&decision_ps"
  echo "clear_ps_$tags[$&position] = $&clear_ps"
  echo "outp_v_$tags[$&position] = $&outp_end"
  echo "outn_v_$tags[$&position] = $&outn_end"
  destroy all
  let index = index + 1
end
.endc
.end
