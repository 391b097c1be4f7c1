# Constraints of sar_logic for place and route
current_design sar_logic

# VALID clocks the pointer and the go flags, CLK_SAMPLE the output register and the start state.
# The decision registers, clocked by the pointer, are left unclocked, and so are COMP_CLK and the
# DAC controls, whose timing belongs to the loop through the comparator outside the macro.
create_clock -name valid -period 3.0 [get_ports VALID]
create_clock -name sample -period 50.0 [get_ports CLK_SAMPLE]
set_clock_groups -asynchronous -group valid -group sample

# comparator outputs
set_input_delay 0.5 -clock valid [get_ports {COMP_P COMP_N}]

# delay codes are static during a conversion
set_false_path -from [get_ports {DEL9[*] DEL87[*] DEL65[*] DEL40[*]}]

# DAC drivers, the comparator's clock pin and the digital outputs
set_load 0.010 [get_ports {P_UP[*] P_DOWN[*] COMP_CLK}]
set_load 0.005 [get_ports {D[*] DONE}]
set_output_delay 1.0 -clock sample [get_ports {D[*]}]

# drivers outside the macro
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
