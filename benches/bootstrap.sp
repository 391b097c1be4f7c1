* bootstrap: terminal voltages of every device of sar_bootstrap through both clock edges, and its on-resistance at mid-scale
* The switch drives 788 fF, just above one side of the DAC: 783.9 fF of sampling capacitance with
* the top plate's parasitic on the extracted sar_dac at ss_hot, the largest corner. The input alternates
* between 0.4 V and 1.4 V on successive samples at 20 MS/s with the shortest tracking phase.
* Samples 1 to 4 start from the load reset to VCM, as the tracking phase does after a conversion
* that ends near VCM. Samples 5 and 6 start from the previous sample, the other extreme, which is
* where the plate sits if the bottom plates return before tracking starts (review R10). Sample 7
* tracks mid-scale while a test current of +100 uA and then -100 uA leaves the load.
* Every node voltage goes to bootstrap.raw, and benches/bootstrap_stress.py finds the largest
* difference between two terminals of one device.

.param vdd=1.8 vcm=0.9
.param period=50n high=12.5n edge=100p first=10n cload=788f itest=100u
.csparam itest = {itest}
.csparam ron_at = {first + 6 * period}

vsup vdd 0 {vdd}
vcm cm 0 {vcm}
vclk clk 0 pulse(0 {vdd} {first} {edge} {edge} {high - edge} {period})

* input steps in the middle of each hold phase
vin vin 0 pwl(0 1.4 {first + 0.5 * period} 1.4 {first + 0.5 * period + 1n} 0.4
+ {first + 1.5 * period} 0.4 {first + 1.5 * period + 1n} 1.4
+ {first + 2.5 * period} 1.4 {first + 2.5 * period + 1n} 0.4
+ {first + 3.5 * period} 0.4 {first + 3.5 * period + 1n} 1.4
+ {first + 4.5 * period} 1.4 {first + 4.5 * period + 1n} 0.4
+ {first + 5.5 * period} 0.4 {first + 5.5 * period + 1n} 0.9)

* load reset to VCM for 3 ns before samples 1 to 4 and 7
vreset reset 0 pwl(0 1 {first - 1n} 1 {first - 0.9n} 0
+ {first + 1 * period - 4n} 0 {first + 1 * period - 3.9n} 1 {first + 1 * period - 1n} 1 {first + 1 * period - 0.9n} 0
+ {first + 2 * period - 4n} 0 {first + 2 * period - 3.9n} 1 {first + 2 * period - 1n} 1 {first + 2 * period - 0.9n} 0
+ {first + 3 * period - 4n} 0 {first + 3 * period - 3.9n} 1 {first + 3 * period - 1n} 1 {first + 3 * period - 0.9n} 0
+ {first + 6 * period - 4n} 0 {first + 6 * period - 3.9n} 1 {first + 6 * period - 1n} 1 {first + 6 * period - 0.9n} 0)
sreset out cm reset 0 reset
.model reset sw vt=0.5 vh=0 ron=10 roff=1e12
cload out 0 {cload}

* test current out of the load while sample 7 tracks
itest out 0 pwl(0 0 {first + 6 * period + 3n} 0 {first + 6 * period + 3.1n} {itest}
+ {first + 6 * period + 7n} {itest} {first + 6 * period + 7.1n} {-itest})

xdut vin out clk vdd 0 sar_bootstrap

.options method=gear
.control
let stop = ron_at + 12e-9
let sink_at = ron_at + 6.9e-9
let source_at = ron_at + 10.9e-9
tran 2p $&stop 0 10p
meas tran out_sink find v(out) at=$&sink_at
meas tran out_source find v(out) at=$&source_at
let ron_ohm = (out_source - out_sink) / (2 * itest)
print ron_ohm
write bootstrap.raw
.endc

.end
