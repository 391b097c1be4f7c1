* mirror: output current of the cascoded mirror against its nominal ratio
* Reference current into IN, output held at mid-supply, and the cascode gates 0.3 V above IN
* (the gate of the mirror devices), so that both mirror devices stay saturated at every corner.

.param vdd=1.8 iref=20u ratio=2
vsup vdd 0 {vdd}
iref vdd in {iref}
ecas vcas shift in 0 1
vshift shift 0 0.3
vout out mid 0
emid mid 0 vdd 0 0.5
xmirror in out vcas 0 mirror_n

.control
op
let ratio_signed_pct = (-i(vout) / (2 * 20u) - 1) * 100
print ratio_signed_pct
let ratio_error_pct = abs(ratio_signed_pct)
print ratio_error_pct
.endc
.end
