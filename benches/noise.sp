* noise: input-referred noise of sar_comparator, .noise at the evaluation bias against the S-curve of a transient
* .noise holds CLK high and the first stage's drains at hold_drop below the supply, halfway through
* their integration swing, and reads their difference. ngspice has no device
* noise in a transient, so the transient carries that density at the input as a held Gaussian
* source, and the decisions over a slow ramp across the flip point give the S-curve.

.param vdd=1.8 vcm=0.9
* the control section repeats the noise source's 20 ps step, the 3.9 ns clock period and the 400
* cycles of the ramp
.param hold_drop=0.25
* Gear integration: the trapezoidal rule stalls on the clock edges of this netlist
.option method=gear
vsup vdd 0 {vdd}
vcm cm 0 {vcm}

* differential input: centre and ramp for the S-curve, the AC input for .noise, the noise source
vcentre centre 0 dc 0
vswing swing 0 dc 0
vramp ramp 0 dc -1 pwl(0 -1 1.56u 1)
vscale scale 0 dc 0
vunit unit 0 dc 0 trrandom(2 20p 0 1 0)
vac acin 0 dc 0 ac 1
bdiff diff 0 v=v(centre) + v(ramp) * v(swing) + v(unit) * v(scale) + v(acin)
ep inp cm diff 0 0.5
en inn cm diff 0 -0.5

vclk clk 0 dc {vdd} pulse(0 {vdd} 0.5n 50p 50p 2.8n 3.9n)
xdut inp inn clk outp outn valid vdd 0 sar_comparator
coutp outp 0 50f
coutn outn 0 50f
cvalid valid 0 50f

* the drains' bias for .noise, through inductors that are open at the frequencies it reads; the
* transients set it to the supply, where the reset holds the drains, so no current builds up
lholdp xdut.fp hold 1k
lholdn xdut.fn hold 1k
vhold hold 0 {vdd - hold_drop}

.control
* the results live in the constants' plot, so they outlive each analysis's own vectors
let supply = 0
let density = 0
let frequency = 0
let flip = 0
let integration = 0
let span = 0
let noise_scale = 0
let cycle = 0
let transconductance = 0

* .noise at the evaluation bias, read at 1 GHz, and the input pair's transconductance there
op
let supply = v(vdd)
dc vac -0.5m 0.5m 1m
let drains = i(lholdp) - i(lholdn)
let transconductance = abs(drains[1] - drains[0]) / 1m
echo "transconductance $&transconductance"
noise v(xdut.fp, xdut.fn) vac dec 10 1e8 1e10
setplot noise1
let density = inoise_spectrum[10]
let frequency = frequency[10]
echo "density $&density $&frequency"
alter vhold dc = $&supply
alter vclk dc = 0

* flip point without noise, in the second of two cycles as in comparator.sp, so that the ramp
* can be centred on it
setplot const
let middle = 0
let low = -0.02
let high = 0.02
let trial = 0
while trial < 11
  let middle = (low + high) / 2
  alter vcentre dc = $&middle
  tran 10p 7.3n
  meas tran outp_v find v(outp) at=7.2n
  meas tran outn_v find v(outn) at=7.2n
  if outp_v > outn_v
    let high = middle
  else
    let low = middle
  end
  destroy all
  let trial = trial + 1
end
let flip = (low + high) / 2

* integration: from CLK rising until the latch starts to regenerate, when the first of its nodes
* has left the supply by a tenth, in the second cycle at 1 mV above the flip point
let shifted = flip + 1e-3
let half_supply = supply / 2
let latch_threshold = 1.9 * supply
alter vcentre dc = $&shifted
tran 10p 7.3n
meas tran clk_rise when v(clk) = $&half_supply rise=2
let latch_sum = v(xdut.qp) + v(xdut.qn)
meas tran latch_start when latch_sum = $&latch_threshold fall=2
let integration = latch_start - clk_rise
echo "integration $&integration"
destroy all

* S-curve: the ramp spans 2.5 sigma of the .noise estimate on each side of the flip point
let sigma_estimate = density / sqrt(2 * integration)
let span = 2.5 * sigma_estimate
let step_s = 20p
let noise_scale = density / sqrt(2 * step_s)
echo "source $&step_s $&noise_scale"
alter vcentre dc = $&flip
alter vswing dc = $&span
alter vscale dc = $&noise_scale
tran 10p 1.56u
let cycle = 0
while cycle < 400
  let start = cycle * 3.9n + 0.5n
  let read = start + 2.75n
  meas tran ramp_v find v(ramp) at=$&start
  meas tran outp_v find v(outp) at=$&read
  meas tran outn_v find v(outn) at=$&read
  let level = flip + ramp_v * span
  echo "decision $&cycle $&level $&outp_v $&outn_v"
  let cycle = cycle + 1
end
.endc
.end
