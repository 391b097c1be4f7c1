* Arrays with known unequal units for the mim_array bench's hand check.
* Written by tests/cases/mim_known.py: every unit is 2 x 2 um but B1 of mim_msb and SPLIT of mim_lsb.
.subckt mim_msb TOP B32 B16 B8 B4 B2 B1 SPARE REF
XU0 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU1 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU2 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU3 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU4 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU5 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU6 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU7 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU8 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU9 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU10 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU11 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU12 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU13 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU14 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU15 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU16 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU17 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU18 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU19 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU20 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU21 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU22 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU23 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU24 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU25 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU26 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU27 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU28 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU29 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU30 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU31 TOP B32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU32 TOP B16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU33 TOP B16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU34 TOP B16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU35 TOP B16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU36 TOP B16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU37 TOP B16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU38 TOP B16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU39 TOP B16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU40 TOP B16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU41 TOP B16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU42 TOP B16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU43 TOP B16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU44 TOP B16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU45 TOP B16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU46 TOP B16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU47 TOP B16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU48 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU49 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU50 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU51 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU52 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU53 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU54 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU55 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU56 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU57 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU58 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU59 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU60 TOP B2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU61 TOP B2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU62 TOP B1 sky130_fd_pr__cap_mim_m3_1 w=2 l=4
XU63 TOP SPARE sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
.subckt mim_lsb TOP B4 B2 B1 SPLIT REF
XU0 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU1 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU2 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU3 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU4 TOP B2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU5 TOP B2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU6 TOP B1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XU7 TOP SPLIT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends
