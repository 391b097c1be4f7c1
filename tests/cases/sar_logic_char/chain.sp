* One path through a delay line at code 3: three code stages of a dlygate4sd1 and its stage gate, then the
* dlymetal6s2s that every code passes and the line's o211a
vvdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 50p 50p 8n 20n)
xd1 in 0 0 vdd vdd d1 sky130_fd_sc_hd__dlygate4sd1_1
xg1 d1 0 vdd 0 0 vdd vdd g1 sky130_fd_sc_hd__o21a_1
xd2 g1 0 0 vdd vdd d2 sky130_fd_sc_hd__dlygate4sd1_1
xg2 d2 0 vdd 0 0 vdd vdd g2 sky130_fd_sc_hd__o21a_1
xd3 g2 0 0 vdd vdd d3 sky130_fd_sc_hd__dlygate4sd1_1
xg3 d3 0 vdd 0 0 vdd vdd g3 sky130_fd_sc_hd__o21a_1
xd4 g3 0 0 vdd vdd d4 sky130_fd_sc_hd__dlymetal6s2s_1
xg4 vdd 0 vdd d4 0 0 vdd vdd out sky130_fd_sc_hd__o211a_1
xload out 0 0 vdd vdd spare sky130_fd_sc_hd__dlymetal6s2s_1
.control
set wr_singlescale
set wr_vecnames
tran 1p 18n
wrdata table.txt v(in) v(out)
.endc
