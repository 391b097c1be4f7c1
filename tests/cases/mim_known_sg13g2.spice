* SG13G2 arrays with known unequal units for the mim_array bench's hand check.
* Written by tests/cases/mim_known.py: every unit is 2 x 2 um but B1 of mim_msb and SPLIT of mim_lsb.
.subckt mim_msb TOP B32 B16 B8 B4 B2 B1 SPARE REF
XU0 TOP B32 cap_cmim w=2u l=2u
XU1 TOP B32 cap_cmim w=2u l=2u
XU2 TOP B32 cap_cmim w=2u l=2u
XU3 TOP B32 cap_cmim w=2u l=2u
XU4 TOP B32 cap_cmim w=2u l=2u
XU5 TOP B32 cap_cmim w=2u l=2u
XU6 TOP B32 cap_cmim w=2u l=2u
XU7 TOP B32 cap_cmim w=2u l=2u
XU8 TOP B32 cap_cmim w=2u l=2u
XU9 TOP B32 cap_cmim w=2u l=2u
XU10 TOP B32 cap_cmim w=2u l=2u
XU11 TOP B32 cap_cmim w=2u l=2u
XU12 TOP B32 cap_cmim w=2u l=2u
XU13 TOP B32 cap_cmim w=2u l=2u
XU14 TOP B32 cap_cmim w=2u l=2u
XU15 TOP B32 cap_cmim w=2u l=2u
XU16 TOP B32 cap_cmim w=2u l=2u
XU17 TOP B32 cap_cmim w=2u l=2u
XU18 TOP B32 cap_cmim w=2u l=2u
XU19 TOP B32 cap_cmim w=2u l=2u
XU20 TOP B32 cap_cmim w=2u l=2u
XU21 TOP B32 cap_cmim w=2u l=2u
XU22 TOP B32 cap_cmim w=2u l=2u
XU23 TOP B32 cap_cmim w=2u l=2u
XU24 TOP B32 cap_cmim w=2u l=2u
XU25 TOP B32 cap_cmim w=2u l=2u
XU26 TOP B32 cap_cmim w=2u l=2u
XU27 TOP B32 cap_cmim w=2u l=2u
XU28 TOP B32 cap_cmim w=2u l=2u
XU29 TOP B32 cap_cmim w=2u l=2u
XU30 TOP B32 cap_cmim w=2u l=2u
XU31 TOP B32 cap_cmim w=2u l=2u
XU32 TOP B16 cap_cmim w=2u l=2u
XU33 TOP B16 cap_cmim w=2u l=2u
XU34 TOP B16 cap_cmim w=2u l=2u
XU35 TOP B16 cap_cmim w=2u l=2u
XU36 TOP B16 cap_cmim w=2u l=2u
XU37 TOP B16 cap_cmim w=2u l=2u
XU38 TOP B16 cap_cmim w=2u l=2u
XU39 TOP B16 cap_cmim w=2u l=2u
XU40 TOP B16 cap_cmim w=2u l=2u
XU41 TOP B16 cap_cmim w=2u l=2u
XU42 TOP B16 cap_cmim w=2u l=2u
XU43 TOP B16 cap_cmim w=2u l=2u
XU44 TOP B16 cap_cmim w=2u l=2u
XU45 TOP B16 cap_cmim w=2u l=2u
XU46 TOP B16 cap_cmim w=2u l=2u
XU47 TOP B16 cap_cmim w=2u l=2u
XU48 TOP B8 cap_cmim w=2u l=2u
XU49 TOP B8 cap_cmim w=2u l=2u
XU50 TOP B8 cap_cmim w=2u l=2u
XU51 TOP B8 cap_cmim w=2u l=2u
XU52 TOP B8 cap_cmim w=2u l=2u
XU53 TOP B8 cap_cmim w=2u l=2u
XU54 TOP B8 cap_cmim w=2u l=2u
XU55 TOP B8 cap_cmim w=2u l=2u
XU56 TOP B4 cap_cmim w=2u l=2u
XU57 TOP B4 cap_cmim w=2u l=2u
XU58 TOP B4 cap_cmim w=2u l=2u
XU59 TOP B4 cap_cmim w=2u l=2u
XU60 TOP B2 cap_cmim w=2u l=2u
XU61 TOP B2 cap_cmim w=2u l=2u
XU62 TOP B1 cap_cmim w=2u l=4u
XU63 TOP SPARE cap_cmim w=2u l=2u
.ends
.subckt mim_lsb TOP B4 B2 B1 SPLIT REF
XU0 TOP B4 cap_cmim w=2u l=2u
XU1 TOP B4 cap_cmim w=2u l=2u
XU2 TOP B4 cap_cmim w=2u l=2u
XU3 TOP B4 cap_cmim w=2u l=2u
XU4 TOP B2 cap_cmim w=2u l=2u
XU5 TOP B2 cap_cmim w=2u l=2u
XU6 TOP B1 cap_cmim w=2u l=2u
XU7 TOP SPLIT cap_cmim w=3u l=3u
.ends
