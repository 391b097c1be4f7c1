* comparator_char_energy: supply energy of sar_comparator per decision, with and without the output loads
* The clock period is 5 ns, the spacing of ten decisions a sample at 20 MS/s, and the charge drawn
* from VDD is integrated over the second and third cycles at 1 LSB above the flip point. CLK comes
* from an ideal source, so its own gate charge is not in VDD.

.param vdd=1.8 vcm=0.9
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
* supply and LSB, kept in the constants' plot
let supply = 0
let lsb = 1.953e-3
op
let supply = v(vdd)
destroy all
let half = supply / 2

* flip point
let low = -0.01
let high = 0.01
let step = 0
while step < 12
  let middle = (low + high) / 2
  alter vdiff dc = $&middle
  tran 10p 2.9n
  meas tran trial_outp find v(outp) at=2.9n
  meas tran trial_outn find v(outn) at=2.9n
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
let input = (low + high) / 2 + lsb
alter vdiff dc = $&input

* each cycle runs from 0.5 ns before a rising edge of CLK to 0.5 ns before the next
set loads = ( loaded bare )
let pass = 0
while pass < 2
  let position = pass + 1
  if pass > 0
    alter coutp = 1e-18
    alter coutn = 1e-18
    alter cvalid = 1e-18
  end
  tran 5p 15.1n
  meas tran charge_second integ i(vsup) from=5n to=10n
  meas tran charge_third integ i(vsup) from=10n to=15n
  meas tran decided_second find v(outp) at=7.4n
  meas tran decided_third find v(outp) at=12.4n
  let energy_second = -charge_second * supply * 1e15
  let energy_third = -charge_third * supply * 1e15
  echo "energy_fj_second_$loads[$&position] = $&energy_second"
  echo "energy_fj_third_$loads[$&position] = $&energy_third"
  echo "outp_v_second_$loads[$&position] = $&decided_second"
  echo "outp_v_third_$loads[$&position] = $&decided_third"
  destroy all
  let pass = pass + 1
end
.endc
.end
