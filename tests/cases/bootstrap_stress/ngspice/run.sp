* hand case of tests/test_bootstrap_stress.py at tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.include cells.spice

* corners of every waveform, in V and s
vsup vdd 0 1.8
vclk clk 0 pwl(0 0 1n 0 1.1n 1.8 2n 1.8 2.1n 0)
vin vin 0 pwl(0 0.4 2.5n 0.4 2.6n 1.4)
vout out 0 pwl(0 0.9 3n 0.9 3.1n -0.25 4n -0.25 4.1n 0.9)

xdut vin out clk vdd 0 sar_bootstrap

.control
tran 5p 5n
* ron_ohm as the bench prints it: XN1 alone conducts from out at 0.9 V to vin at 0.4 V while clk is high
meas tran iout find i(vout) at=1.5n
let ron_ohm = 0.5 / abs(iout)
print ron_ohm
write bootstrap.raw
.endc

.end
