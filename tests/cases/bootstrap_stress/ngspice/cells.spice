* sar_bootstrap stand-in of tests/test_bootstrap_stress.py: every terminal on a port but two gates
.subckt sar_bootstrap VIN VOUT CLK VDD VSS
XN1 VOUT CLK VIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP1 VOUT CLK VIN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN2 VDD x1/g[0]# VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP2 VSS bus.g VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
* the two gates follow VIN
R1 VIN x1/g[0]# 10
R2 x1/g[0]# bus.g 10
.ends
