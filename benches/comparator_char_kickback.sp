* comparator_char_kickback: disturbance that sar_comparator kicks back onto two floating 0.6 pF top plates
* Each plate is biased through 1 Gohm at VCM plus or minus half an LSB, which leaves it floating
* over the 5.6 ns of the run. The operating point is in reset, so the plates start at their bias,
* and each disturbance is taken from the plates' voltages at the start.

.param vdd=1.8 vcm=0.9 lsb=1.953m
vsup vdd 0 {vdd}
vbiasp biasp 0 {vcm + lsb / 2}
vbiasn biasn 0 {vcm - lsb / 2}
rbiasp biasp inp 1g
rbiasn biasn inn 1g
cplatep inp 0 0.6p
cplaten inn 0 0.6p
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
xdut inp inn clk outp outn valid vdd 0 sar_comparator
coutp outp 0 50f
coutn outn 0 50f
cvalid valid 0 50f

.control
tran 2p 5.6n
let start_differential = v(inp)[0] - v(inn)[0]
let start_common = (v(inp)[0] + v(inn)[0]) / 2
let start_differential_uv = start_differential * 1e6
echo "start_differential_uv = $&start_differential_uv"
let differential = (v(inp) - v(inn) - start_differential) * 1e6
let common = ((v(inp) + v(inn)) / 2 - start_common) * 1e6
meas tran evaluation_differential_max max differential from=0.5n to=3n
meas tran evaluation_differential_min min differential from=0.5n to=3n
meas tran evaluation_common_max max common from=0.5n to=3n
meas tran evaluation_common_min min common from=0.5n to=3n
meas tran reset_differential_max max differential from=3n to=5.5n
meas tran reset_differential_min min differential from=3n to=5.5n
meas tran reset_common_max max common from=3n to=5.5n
meas tran reset_common_min min common from=3n to=5.5n
meas tran end_differential find differential at=5.5n
meas tran end_common find common at=5.5n
meas tran decided find v(outp) at=2.9n
let half = v(vdd)[0] / 2
meas tran valid_rise when v(valid) = $&half rise=1
meas tran decision_differential_max max differential from=0.5n to=$&valid_rise
meas tran decision_differential_min min differential from=0.5n to=$&valid_rise
let kick_differential_evaluation = max(abs(evaluation_differential_max), abs(evaluation_differential_min))
let kick_common_evaluation = max(abs(evaluation_common_max), abs(evaluation_common_min))
let kick_differential_reset = max(abs(reset_differential_max), abs(reset_differential_min))
let kick_common_reset = max(abs(reset_common_max), abs(reset_common_min))
let kick_differential_decision = max(abs(decision_differential_max), abs(decision_differential_min))
echo "kick_differential_decision_uv = $&kick_differential_decision"
echo "kick_differential_evaluation_uv = $&kick_differential_evaluation"
echo "kick_common_evaluation_uv = $&kick_common_evaluation"
echo "kick_differential_reset_uv = $&kick_differential_reset"
echo "kick_common_reset_uv = $&kick_common_reset"
echo "kick_differential_end_uv = $&end_differential"
echo "kick_common_end_uv = $&end_common"
echo "outp_v = $&decided"
.endc
.end
