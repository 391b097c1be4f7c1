* A kit inverter charging 200 fF from the supply at 200 MHz, C V^2 f = 130 uW
vvdd vdd 0 {vdd}
vclk in 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
xinv in 0 0 vdd vdd out sky130_fd_sc_hd__inv_4
cload out 0 200f
.control
set wr_singlescale
set wr_vecnames
tran 2p 22n
wrdata table.txt v(in) i(vvdd)
.endc
