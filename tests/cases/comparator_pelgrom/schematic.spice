* a small comparator-like subcircuit
.subckt small INP INN CLK OUTP OUTN VDD VSS
XMINN FN INN T1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4
XMINP FP INP T1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4
XMTAIL T1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4
XMSECP RP FP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2
XMSECN RN FN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2
XMVTB OUTN QN VB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMVTA OUTP QP VA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMCKN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMCKP CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
.ends
