* bootstrap_char_hold: drift of the values two sar_bootstrap switches hold while their inputs sit at the other extreme
* The P switch tracks 0.4 V and the N switch 1.4 V, each onto 788 fF, for one warm-up sample and
* one more. 2 ns after CLK starts to fall the inputs ramp in 1 ns to the other extreme and stay
* there. The feedthrough is the change of the held value from 2 ns to 5 ns after the edge, the
* leakage its change from 5 ns to 32 ns, the end of the conversion, and the droop the sum.

.param vdd=1.8 vcm=0.9 vrefp=1.4 vrefn=0.4 fsample=20e6
.param period={1 / fsample} high=12.5n edge=100p first=10n cload=788f
.param fall={first + period + high} settled=2n read=5n conversion=32n
.csparam fall = {fall}
.csparam settled = {settled}
.csparam read = {read}
.csparam conversion = {conversion}
.csparam period = {period}
.csparam high = {high}
.csparam cload = {cload}

vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {first} {edge} {edge} {high - edge} {period})
vinp inp 0 pwl(0 {vrefn} {fall + settled} {vrefn} {fall + settled + 1n} {vrefp})
vinn inn 0 pwl(0 {vrefp} {fall + settled} {vrefp} {fall + settled + 1n} {vrefn})
cloadp outp 0 {cload}
cloadn outn 0 {cload}

xp inp outp clk vdd 0 sar_bootstrap
xn inn outn clk vdd 0 sar_bootstrap

* tight tolerances: the leakage moves the plates by microvolts
.options method=gear reltol=1e-6 abstol=1e-14 vntol=1e-8
.save v(inp) v(inn) v(outp) v(outn)
.control
* settings the report states
let sample_mhz = 1e-6 / period
let load_ff = cload * 1e15
let tracking_ns = high * 1e9
let settled_ns = settled * 1e9
let read_ns = read * 1e9
let conversion_ns = conversion * 1e9
print sample_mhz load_ff tracking_ns settled_ns read_ns conversion_ns
let start = fall + settled
let after = fall + read
let stop = fall + conversion
tran 2p $&stop 0 10p
* meas keeps seven digits, so the changes are read from the held values less their start
meas tran start_p find v(outp) at=$&start
meas tran start_n find v(outn) at=$&start
let change_p = (v(outp) - start_p) * 1000
let change_n = (v(outn) - start_n) * 1000
meas tran start_change_p find change_p at=$&start
meas tran start_change_n find change_n at=$&start
meas tran after_change_p find change_p at=$&after
meas tran after_change_n find change_n at=$&after
meas tran end_change_p find change_p at=$&stop
meas tran end_change_n find change_n at=$&stop
meas tran input_p find v(inp) at=$&stop
meas tran input_n find v(inn) at=$&stop
let held_p_v = start_p
let held_n_v = start_n
let input_p_v = input_p
let input_n_v = input_n
let feedthrough_p_mv = after_change_p - start_change_p
let feedthrough_n_mv = after_change_n - start_change_n
let leakage_p_mv = end_change_p - after_change_p
let leakage_n_mv = end_change_n - after_change_n
print held_p_v held_n_v input_p_v input_n_v
print feedthrough_p_mv feedthrough_n_mv leakage_p_mv leakage_n_mv
.endc
.end
