* a kit-like mismatch corner file of one kind
.param sky130_fd_pr__nfet_01v8__toxe_slope=2.0e-03
.param sky130_fd_pr__nfet_01v8__nfactor_slope=0.0
.param sky130_fd_pr__nfet_01v8__voff_slope=0.006
.param sky130_fd_pr__nfet_01v8__vth0_slope=4.0e-03
.param sky130_fd_pr__nfet_01v8__vth0_slope1=8.0e-03
