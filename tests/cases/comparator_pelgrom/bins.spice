* two bins of a kit-like binned file, the short one with slopes of its own
.subckt sky130_fd_pr__nfet_01v8 d g s b
.param l = 1 w = 1 nf = 1.0 mult = 1
msky130_fd_pr__nfet_01v8 d g s b sky130_fd_pr__nfet_01v8__model l = {l} w = {w} nf = {nf}
.model sky130_fd_pr__nfet_01v8__model.0 nmos
+ lmin = 1.5e-07 lmax = 5.0e-07 wmin = 1.0e-06 wmax = 3.0e-06
*(mismatch parameter)
+ vth0 = {0.45+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(sky130_fd_pr__nfet_01v8__vth0_slope1/sqrt(l*w*mult))}
+ voff = {-0.2+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(sky130_fd_pr__nfet_01v8__voff_slope/sqrt(l*w*mult))}
+ toxe = {4.148e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(4.148e-9*(sky130_fd_pr__nfet_01v8__toxe_slope/sqrt(l*w*mult)))}
+ nfactor = 2.0
.model sky130_fd_pr__nfet_01v8__model.1 nmos
+ lmin = 5.0e-07 lmax = 1.0e-06 wmin = 1.0e-06 wmax = 3.0e-06
+ vth0 = {0.57+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(sky130_fd_pr__nfet_01v8__vth0_slope/sqrt(l*w*mult))}
+ voff = {-0.13+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(sky130_fd_pr__nfet_01v8__voff_slope/sqrt(l*w*mult))}
+ toxe = 4.148e-09
+ nfactor = 1.9
.ends
