* sar_logic: the SAR logic in a closed conversion loop, with an ideal comparator on an ideal MCS residue
* benches/sar_logic_char.py adds the models, the parameters, the netlist, the instance xlogic and the
* control block.

* supply, measured through vvdd
vvdd vdd 0 {vdd}
vvss vss 0 0

* sample clock: a tracking phase from 0.5 ns, then the first conversion from tstart. The d_cosim model of
* sar_control sees no level at time zero, so it needs this first rising edge to start from its reset state.
vclk clk_sample 0 pulse(0 {vdd} {tstart - tperiod + tlow - tedge / 2} {tedge} {tedge} {tperiod - tlow - tedge} {tperiod})

* delay codes, one source for each pin
vdel9_0 del9_0 0 {vdd * (del9 - 2 * floor(del9 / 2))}
vdel9_1 del9_1 0 {vdd * (floor(del9 / 2) - 2 * floor(del9 / 4))}
vdel9_2 del9_2 0 {vdd * floor(del9 / 4)}
vdel87_0 del87_0 0 {vdd * (del87 - 2 * floor(del87 / 2))}
vdel87_1 del87_1 0 {vdd * (floor(del87 / 2) - 2 * floor(del87 / 4))}
vdel87_2 del87_2 0 {vdd * floor(del87 / 4)}
vdel65_0 del65_0 0 {vdd * (del65 - 2 * floor(del65 / 2))}
vdel65_1 del65_1 0 {vdd * (floor(del65 / 2) - 2 * floor(del65 / 4))}
vdel65_2 del65_2 0 {vdd * floor(del65 / 4)}
vdel40_0 del40_0 0 {vdd * (del40 - 2 * floor(del40 / 2))}
vdel40_1 del40_1 0 {vdd * (floor(del40 / 2) - 2 * floor(del40 / 4))}
vdel40_2 del40_2 0 {vdd * floor(del40 / 4)}

* differential input: vin_a in odd conversions, vin_b in even ones, changed while tracking
vinput vd 0 pulse({vin_a} {vin_b} {tstart + tlow + 1n} 10p 10p {tperiod - 10p} {2 * tperiod})

* MCS residue: capacitor k moves the differential top plate by 2^(k-9) of the 1 V reference
bresidue residue 0 v = v(vd)
+ - 0.5 * (u(v(p_down_8) - vdd / 2) - u(v(p_up_8) - vdd / 2))
+ - 0.25 * (u(v(p_down_7) - vdd / 2) - u(v(p_up_7) - vdd / 2))
+ - 0.125 * (u(v(p_down_6) - vdd / 2) - u(v(p_up_6) - vdd / 2))
+ - 0.0625 * (u(v(p_down_5) - vdd / 2) - u(v(p_up_5) - vdd / 2))
+ - 0.03125 * (u(v(p_down_4) - vdd / 2) - u(v(p_up_4) - vdd / 2))
+ - 0.015625 * (u(v(p_down_3) - vdd / 2) - u(v(p_up_3) - vdd / 2))
+ - 0.0078125 * (u(v(p_down_2) - vdd / 2) - u(v(p_up_2) - vdd / 2))
+ - 0.00390625 * (u(v(p_down_1) - vdd / 2) - u(v(p_up_1) - vdd / 2))
+ - 0.001953125 * (u(v(p_down_0) - vdd / 2) - u(v(p_up_0) - vdd / 2))

* comparator: takes the residue's sign at the strobe's rising edge, answers tdecide later, and
* clears its outputs and VALID 0.1 ns after the strobe falls
astrobe [comp_clk] [strobe] logic_in
asign [residue] [positive] sign_in
alatch positive strobe null null above_q below_q latch
aanswer strobe answered answer
aoutp [answered above_q] outp_d gate
aoutn [answered below_q] outn_d gate
aout [outp_d outn_d answered] [comp_p comp_n valid] logic_out
.model logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-15 fall_delay=1e-15)
.model sign_in adc_bridge(in_low=0 in_high=0 rise_delay=1e-15 fall_delay=1e-15)
.model latch d_dff(clk_delay=1e-15 set_delay=1e-15 reset_delay=1e-15 rise_delay=1e-15 fall_delay=1e-15)
.model answer d_buffer(rise_delay={tdecide} fall_delay=0.1n)
.model gate d_and(rise_delay=1e-15 fall_delay=1e-15)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise={tedge} t_fall={tedge})

* loads: the comparator's clock input, the DAC drivers' inputs, the output pins
ccomp_clk comp_clk 0 {cclock}
cp_up_8 p_up_8 0 {cswitch}
cp_up_7 p_up_7 0 {cswitch}
cp_up_6 p_up_6 0 {cswitch}
cp_up_5 p_up_5 0 {cswitch}
cp_up_4 p_up_4 0 {cswitch}
cp_up_3 p_up_3 0 {cswitch}
cp_up_2 p_up_2 0 {cswitch}
cp_up_1 p_up_1 0 {cswitch}
cp_up_0 p_up_0 0 {cswitch}
cp_down_8 p_down_8 0 {cswitch}
cp_down_7 p_down_7 0 {cswitch}
cp_down_6 p_down_6 0 {cswitch}
cp_down_5 p_down_5 0 {cswitch}
cp_down_4 p_down_4 0 {cswitch}
cp_down_3 p_down_3 0 {cswitch}
cp_down_2 p_down_2 0 {cswitch}
cp_down_1 p_down_1 0 {cswitch}
cp_down_0 p_down_0 0 {cswitch}
cd_9 d_9 0 {coutput}
cd_8 d_8 0 {coutput}
cd_7 d_7 0 {coutput}
cd_6 d_6 0 {coutput}
cd_5 d_5 0 {coutput}
cd_4 d_4 0 {coutput}
cd_3 d_3 0 {coutput}
cd_2 d_2 0 {coutput}
cd_1 d_1 0 {coutput}
cd_0 d_0 0 {coutput}
cdone done 0 {coutput}
.end
