* bootstrap_char_pedestal: step of the value sar_bootstrap holds at the falling edge of CLK, DC inputs over full scale
* Two switches each drive 788 fF. The P input steps from 0.4 V to 1.4 V in nine levels and the N
* input is its complement about VCM, so each level gives one side and the differential pair. For
* each level one sample warms the circuit up, and the next gives the pedestal: the held value 5 ns
* after CLK starts to fall minus the tracked value 5 ps before.

.param vdd=1.8 vcm=0.9 vrefp=1.4 vrefn=0.4 fsample=20e6
.param levels=9
.param period={1 / fsample} high=12.5n edge=100p first=10n cload=788f read=5n
.csparam period = {period}
.csparam high = {high}
.csparam first = {first}
.csparam read = {read}
.csparam levels = {levels}
.csparam vcm = {vcm}
.csparam vrefp = {vrefp}
.csparam vrefn = {vrefn}
.csparam cload = {cload}

vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {first} {edge} {edge} {high - edge} {period})
vinp inp 0 {vcm}
vinn inn 0 {vcm}
cloadp outp 0 {cload}
cloadn outn 0 {cload}

xp inp outp clk vdd 0 sar_bootstrap
xn inn outn clk vdd 0 sar_bootstrap

* tight tolerances: the pedestals lie within tens of microvolts of a line
.options method=gear reltol=1e-6 abstol=1e-14 vntol=1e-8
.save v(inp) v(inn) v(outp) v(outn)
.control
* settings the report states
let sample_mhz = 1e-6 / period
let load_ff = cload * 1e15
let tracking_ns = high * 1e9
let read_ns = read * 1e9
print sample_mhz load_ff tracking_ns read_ns
let levels_count = levels
print levels_count
let fall = first + period + high
let before = fall - 5e-12
let after = fall + read
let stop = after + 1e-9
let index = 0
while index < levels
  let level = vrefn + index * (vrefp - vrefn) / (levels - 1)
  let complement = 2 * vcm - level
  alter vinp dc = $&level
  alter vinn dc = $&complement
  tran 2p $&stop 0 10p
  meas tran input_p find v(inp) at=$&before
  meas tran input_n find v(inn) at=$&before
  * meas keeps seven digits, so the outputs are read less their input level, in mV
  let offset_p = (v(outp) - level) * 1000
  let offset_n = (v(outn) - complement) * 1000
  meas tran tracked_p find offset_p at=$&before
  meas tran tracked_n find offset_n at=$&before
  meas tran held_p find offset_p at=$&after
  meas tran held_n find offset_n at=$&after
  let input_p_v_{$&index} = input_p
  let input_n_v_{$&index} = input_n
  let tracking_error_p_mv_{$&index} = tracked_p
  let tracking_error_n_mv_{$&index} = tracked_n
  let pedestal_p_mv_{$&index} = held_p - tracked_p
  let pedestal_n_mv_{$&index} = held_n - tracked_n
  print input_p_v_{$&index}
  print input_n_v_{$&index}
  print tracking_error_p_mv_{$&index}
  print tracking_error_n_mv_{$&index}
  print pedestal_p_mv_{$&index}
  print pedestal_n_mv_{$&index}
  destroy all
  let index = index + 1
end
.endc
.end
