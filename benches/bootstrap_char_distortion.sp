* bootstrap_char_distortion: sampled values of a full-scale sine through two sar_bootstrap switches, and their power
* The P switch samples VCM plus a 0.5 V sine and the N switch VCM minus it, each onto 788 fF, at the
* sample rate with CLK high for 12.5 ns. The record is coherent: 64 samples over 3 cycles, so the
* sine is at 3/64 of the sample rate (937.5 kHz at 20 MS/s, near a tenth of Nyquist). Both loads
* are reset to VCM for 3 ns before each tracking phase, as the DAC's top plates sit near VCM after a
* conversion. Two samples warm the circuit up, and each held value of the record is read 5 ns after
* CLK starts to fall. The supply power and the power that the CLK source gives are averaged over
* the 64 periods of the record, each period starting 5 ns before a rising edge of CLK.

.param vdd=1.8 vcm=0.9 fsample=20e6
.param samples=64 cycles=3 warm=2 amplitude=0.5
.param period={1 / fsample} high=12.5n edge=100p first=10n cload=788f read=5n
.param frequency={cycles * fsample / samples}
.csparam period = {period}
.csparam high = {high}
.csparam first = {first}
.csparam read = {read}
.csparam samples = {samples}
.csparam cycles = {cycles}
.csparam warm = {warm}
.csparam vcm = {vcm}
.csparam cload = {cload}

vsup vdd 0 {vdd}
vcm cm 0 {vcm}
vclk clk 0 pulse(0 {vdd} {first} {edge} {edge} {high - edge} {period})
vinp inp 0 sin({vcm} {amplitude} {frequency} 0 0 0)
vinn inn 0 sin({vcm} {-amplitude} {frequency} 0 0 0)

* loads reset to VCM from 4 ns to 1 ns before each rising edge of CLK
vreset reset 0 pulse(0 1 {first - 4n} 100p 100p {3n - 100p} {period})
sresetp outp cm reset 0 reset
sresetn outn cm reset 0 reset
.model reset sw vt=0.5 vh=0 ron=10 roff=1e12
cloadp outp 0 {cload}
cloadn outn 0 {cload}

xp inp outp clk vdd 0 sar_bootstrap
xn inn outn clk vdd 0 sar_bootstrap

* tight tolerances: the harmonics are tens of microvolts on a volt
.options method=gear reltol=1e-6 abstol=1e-14 vntol=1e-8
.save v(vdd) v(outp) v(outn) v(clk) i(vsup) i(vclk)
.control
* settings the report states
let sample_mhz = 1e-6 / period
let load_ff = cload * 1e15
let tracking_ns = high * 1e9
let read_ns = read * 1e9
print sample_mhz load_ff tracking_ns read_ns
let stop = first + (warm + samples) * period + high + read + 1e-9
tran 2p $&stop 0 10p
let samples_count = samples
let cycles_count = cycles
print samples_count
print cycles_count
* meas keeps seven digits, so the outputs are read less VCM, in mV
let offset_p = (v(outp) - vcm) * 1000
let offset_n = (v(outn) - vcm) * 1000
let index = 0
while index < samples
  let at = first + (warm + index) * period + high + read
  meas tran held_p find offset_p at=$&at
  meas tran held_n find offset_n at=$&at
  let held_p_mv_{$&index} = held_p
  let held_n_mv_{$&index} = held_n
  print held_p_mv_{$&index}
  print held_n_mv_{$&index}
  let index = index + 1
end

* power over the record's whole periods
let begin = first + warm * period - 5e-9
let end = begin + samples * period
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
