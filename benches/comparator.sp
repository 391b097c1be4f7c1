* comparator: input offset of sar_comparator by a binary search on the differential input
* Each trial runs two clock cycles at its input and reads the outputs near the end of the second
* evaluation. The first decision after the operating point sits about 1 mV from the flip point of
* the cycles that follow, with the tail node still at its quiescent level.
* OUTP, OUTN and VALID carry the wiring and gate load of the logic macro's pins.

.param vdd=1.8 vcm=0.9
.option method=gear
vsup vdd 0 {vdd}
vcm cm 0 {vcm}
vdiff diff 0 0
ep inp cm diff 0 0.5
en inn cm diff 0 -0.5
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
xdut inp inn clk outp outn valid vdd 0 sar_comparator
coutp outp 0 50f
coutn outn 0 50f
cvalid valid 0 50f

.control
let low = -0.4
let high = 0.4
let steps = 14
let low_mv = low * 1000
let high_mv = high * 1000
echo "search $&low_mv $&high_mv $&steps"
let step = 0
while step < steps
  let middle = (low + high) / 2
  alter vdiff dc = $&middle
  tran 10p 8n
  meas tran outp_v find v(outp) at=7.9n
  meas tran outn_v find v(outn) at=7.9n
  let middle_mv = middle * 1000
  echo "trial $&middle_mv $&outp_v $&outn_v"
  if outp_v > outn_v
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
.endc
.end
