* bootstrap_char_tracking: tracking error of sar_bootstrap after the shortest tracking phase, for the four worst steps
* The switch drives 788 fF, just above one side of the DAC (783.9 fF on the extracted sar_dac at
* ss_hot with the top plate's parasitic), from an ideal input. CLK runs at the sample rate and is high for 12.5 ns from the start of
* its rise to the start of its fall. Before each tracking phase an ideal switch presets the load for
* 3 ns, and the input moves in the hold phase before. Sample 0 tracks VCM from VCM and warms the
* circuit up. Samples 1 and 2 start from VCM, as after a conversion, and samples 3 and 4 from the
* other extreme. The error is v(out) - v(in) 5 ps before CLK starts to fall, and the settling time
* runs from the start of CLK's rise to the last time the error exceeds a quarter LSB.

.param vdd=1.8 vcm=0.9 vrefp=1.4 vrefn=0.4 fsample=20e6
.param period={1 / fsample} high=12.5n edge=100p first=10n cload=788f
.csparam period = {period}
.csparam high = {high}
.csparam first = {first}
.csparam vcm = {vcm}
.csparam vrefp = {vrefp}
.csparam vrefn = {vrefn}
.csparam cload = {cload}

vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {first} {edge} {edge} {high - edge} {period})

* input and preset each move 15 ns before the sample's rising edge
vin vin 0 pwl(0 {vcm}
+ {first + 1 * period - 15n} {vcm} {first + 1 * period - 14n} {vrefn}
+ {first + 2 * period - 15n} {vrefn} {first + 2 * period - 14n} {vrefp}
+ {first + 3 * period - 15n} {vrefp} {first + 3 * period - 14n} {vrefp}
+ {first + 4 * period - 15n} {vrefp} {first + 4 * period - 14n} {vrefn})
vpreset preset 0 pwl(0 {vcm}
+ {first + 3 * period - 15n} {vcm} {first + 3 * period - 14n} {vrefn}
+ {first + 4 * period - 15n} {vrefn} {first + 4 * period - 14n} {vrefp})

* preset closed from 4 ns to 1 ns before each rising edge
vreset reset 0 pwl(0 1 {first - 1n} 1 {first - 0.9n} 0
+ {first + 1 * period - 4n} 0 {first + 1 * period - 3.9n} 1 {first + 1 * period - 1n} 1 {first + 1 * period - 0.9n} 0
+ {first + 2 * period - 4n} 0 {first + 2 * period - 3.9n} 1 {first + 2 * period - 1n} 1 {first + 2 * period - 0.9n} 0
+ {first + 3 * period - 4n} 0 {first + 3 * period - 3.9n} 1 {first + 3 * period - 1n} 1 {first + 3 * period - 0.9n} 0
+ {first + 4 * period - 4n} 0 {first + 4 * period - 3.9n} 1 {first + 4 * period - 1n} 1 {first + 4 * period - 0.9n} 0)
sreset out preset reset 0 reset
.model reset sw vt=0.5 vh=0 ron=10 roff=1e12
cload out 0 {cload}

xdut vin out clk vdd 0 sar_bootstrap

* tight tolerances: the error is read well below a microvolt
.options method=gear reltol=1e-6 abstol=1e-14 vntol=1e-8
.save v(vin) v(out)
.control
* settings the report states
let sample_mhz = 1e-6 / period
let load_ff = cload * 1e15
let tracking_ns = high * 1e9
print sample_mhz load_ff tracking_ns
let quarter_lsb = 1.953e-3 / 4
let stop = first + 4 * period + high + 2e-9
tran 2p $&stop 0 10p
let error = v(out) - v(vin)
let outside = abs(error) gt quarter_lsb
set tags = ( cm_low cm_high low_high high_low )
let sample = 1
while sample < 5
  let rise = first + sample * period
  let read = rise + high - 5e-12
  meas tran start find v(out) at=$&rise
  meas tran target find v(vin) at=$&read
  meas tran found find error at=$&read
  let inside = (time ge rise) * (time le read)
  let last = vecmax(outside * inside * time)
  let start_v_$tags[$&sample] = start
  let input_v_$tags[$&sample] = target
  let error_mv_$tags[$&sample] = found * 1000
  let settle_ns_$tags[$&sample] = (last - rise) * 1e9
  print start_v_$tags[$&sample]
  print input_v_$tags[$&sample]
  print error_mv_$tags[$&sample]
  print settle_ns_$tags[$&sample]
  let sample = sample + 1
end
.endc
.end
