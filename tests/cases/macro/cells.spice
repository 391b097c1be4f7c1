* three logic cells and a fill cell, in the form of the kit's netlists

.subckt cell_and A B VGND VNB VPB VPWR X
X0 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 X B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt cell_delay A VGND VNB VPB VPWR X
X0 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt cell_inv A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt cell_fill VGND VNB VPB VPWR
.ends
