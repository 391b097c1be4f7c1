* bootstrap_char_power: supply power of two sar_bootstrap switches at the sample rate, inputs alternating
* The P input alternates between 0.4 V and 1.4 V on successive samples and the N input is its
* complement, each switch driving 788 fF with CLK high for 12.5 ns. The inputs move in the middle of
* each hold phase, and both loads are reset to VCM for 3 ns before each tracking phase. Two samples
* warm the circuit up, and the supply power and the power that the CLK source gives are averaged
* over the next 8 periods, each starting 5 ns before a rising edge of CLK.

.param vdd=1.8 vcm=0.9 vrefp=1.4 vrefn=0.4 fsample=20e6
.param periods=8 warm=2
.param period={1 / fsample} high=12.5n edge=100p first=10n cload=788f
.csparam period = {period}
.csparam first = {first}
.csparam periods = {periods}
.csparam warm = {warm}
.csparam high = {high}
.csparam cload = {cload}

vsup vdd 0 {vdd}
vcm cm 0 {vcm}
vclk clk 0 pulse(0 {vdd} {first} {edge} {edge} {high - edge} {period})
* 0.4 V on even samples, 1.4 V on odd ones
vinp inp 0 pulse({vrefn} {vrefp} {first + 0.5 * period} 1n 1n {period - 1n} {2 * period})
vinn inn 0 pulse({vrefp} {vrefn} {first + 0.5 * period} 1n 1n {period - 1n} {2 * period})

* loads reset to VCM from 4 ns to 1 ns before each rising edge of CLK
vreset reset 0 pulse(0 1 {first - 4n} 100p 100p {3n - 100p} {period})
sresetp outp cm reset 0 reset
sresetn outn cm reset 0 reset
.model reset sw vt=0.5 vh=0 ron=10 roff=1e12
cloadp outp 0 {cload}
cloadn outn 0 {cload}

xp inp outp clk vdd 0 sar_bootstrap
xn inn outn clk vdd 0 sar_bootstrap

.options method=gear reltol=1e-6 abstol=1e-14 vntol=1e-8
.save v(vdd) v(clk) i(vsup) i(vclk)
.control
* settings the report states
let sample_mhz = 1e-6 / period
let load_ff = cload * 1e15
let tracking_ns = high * 1e9
print sample_mhz load_ff tracking_ns
let periods_count = periods
print periods_count
let begin = first + warm * period - 5e-9
let end = begin + periods * period
let stop = end + 1e-9
tran 2p $&stop 0 10p
let supply = v(vdd)[0]
let clock_power = v(clk) * i(vclk)
meas tran supply_charge integ i(vsup) from=$&begin to=$&end
meas tran clock_energy integ clock_power from=$&begin to=$&end
let supply_uw = -supply_charge * supply / (end - begin) * 1e6
let clock_uw = -clock_energy / (end - begin) * 1e6
print supply_uw
print clock_uw
.endc
.end
