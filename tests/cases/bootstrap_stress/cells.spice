* cells of tests/test_bootstrap_stress.py, each with the ports of sar_bootstrap

.subckt one_mos VIN VOUT CLK VDD VSS
XM1 D G S B sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.36 as=0.18 ps=1.36 w=1 l=0.15
R1 D VIN 12.5
C1 G VSS 1.5e-16
.ends

.subckt two_mos VIN VOUT CLK VDD VSS
XM1 D1 G1 S1 B1 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 D2 G2 S2 B2 sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends

.subckt mim VIN VOUT CLK VDD VSS
X7 T B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends

* ports, ground inside, continuations with a comment between, inline comments, names as Magic writes them
.subckt ports VIN VOUT CLK
+ VDD VSS
X1 VOUT CLK
* drain and gate on ports
+ a_n1260_7008# VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ source inside
X2 X1/Net[3] bus.bit_2 0 gnd sky130_fd_pr__pfet_01v8_lvt w = 1 l = 0.15 ; source and body on ground
X3 Vdd X1/Net[3] sky130_fd_pr__cap_mim_m3_2 w=4 l=4 // top plate on a port
.ends ports

.subckt only_parasitics VIN VOUT CLK VDD VSS
R1 VIN VOUT 10
C1 VOUT VSS 1e-15
.ends

.subckt with_mosfet VIN VOUT CLK VDD VSS
XM1 VOUT CLK VIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
M2 VOUT CLK VIN VSS nmos w=1u l=0.15u
.ends

.subckt with_diode VIN VOUT CLK VDD VSS
XM1 VOUT CLK VIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
D1 VSS VIN sky130_fd_pr__diode_pw2nd_05v5 area=1
.ends

.subckt with_source VIN VOUT CLK VDD VSS
XM1 VOUT CLK VIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
V1 VIN VOUT 0
.ends

.subckt with_subcircuit VIN VOUT CLK VDD VSS
XM1 VOUT CLK VIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 CLK VOUT VDD VSS inverter
.ends

.subckt with_resistor VIN VOUT CLK VDD VSS
XM1 VOUT CLK VIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XR2 VIN VOUT VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends

.subckt with_thick_oxide VIN VOUT CLK VDD VSS
XM1 VOUT CLK VIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends

.subckt with_three_nodes VIN VOUT CLK VDD VSS
XM1 VOUT CLK VIN sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt with_parameter VIN VOUT CLK VDD VSS
.param width=1
XM1 VOUT CLK VIN VSS sky130_fd_pr__nfet_01v8 w=width l=0.15
.ends

.subckt inverter A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
