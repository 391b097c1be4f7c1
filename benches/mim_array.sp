* mim_array: capacitance of each group against the common top plate
* One copy of the array for each group: that group's bottom plate is driven, every other
* plate sits at AC ground, and the current into the grounded top plate gives the group's C.

vdrive drive 0 dc 0 ac 1

vmsb_b32 tmsb_b32 0 0
vmsb_b16 tmsb_b16 0 0
vmsb_b8 tmsb_b8 0 0
vmsb_b4 tmsb_b4 0 0
vmsb_b2 tmsb_b2 0 0
vmsb_b1 tmsb_b1 0 0
vmsb_spare tmsb_spare 0 0
xmsb_b32 tmsb_b32 drive 0 0 0 0 0 0 0 mim_msb
xmsb_b16 tmsb_b16 0 drive 0 0 0 0 0 0 mim_msb
xmsb_b8 tmsb_b8 0 0 drive 0 0 0 0 0 mim_msb
xmsb_b4 tmsb_b4 0 0 0 drive 0 0 0 0 mim_msb
xmsb_b2 tmsb_b2 0 0 0 0 drive 0 0 0 mim_msb
xmsb_b1 tmsb_b1 0 0 0 0 0 drive 0 0 mim_msb
xmsb_spare tmsb_spare 0 0 0 0 0 0 drive 0 mim_msb

vlsb_b4 tlsb_b4 0 0
vlsb_b2 tlsb_b2 0 0
vlsb_b1 tlsb_b1 0 0
vlsb_split tlsb_split 0 0
xlsb_b4 tlsb_b4 drive 0 0 0 0 mim_lsb
xlsb_b2 tlsb_b2 0 drive 0 0 0 mim_lsb
xlsb_b1 tlsb_b1 0 0 drive 0 0 mim_lsb
xlsb_split tlsb_split 0 0 0 drive 0 mim_lsb

.control
ac lin 1 1e6 1e6
let w = 2 * pi * 1e6
let cap_mim_msb__b32 = imag(i(vmsb_b32)) / w
let cap_mim_msb__b16 = imag(i(vmsb_b16)) / w
let cap_mim_msb__b8 = imag(i(vmsb_b8)) / w
let cap_mim_msb__b4 = imag(i(vmsb_b4)) / w
let cap_mim_msb__b2 = imag(i(vmsb_b2)) / w
let cap_mim_msb__b1 = imag(i(vmsb_b1)) / w
let cap_mim_msb__spare = imag(i(vmsb_spare)) / w
let cap_mim_lsb__b4 = imag(i(vlsb_b4)) / w
let cap_mim_lsb__b2 = imag(i(vlsb_b2)) / w
let cap_mim_lsb__b1 = imag(i(vlsb_b1)) / w
let cap_mim_lsb__split = imag(i(vlsb_split)) / w
print cap_mim_msb__b32 cap_mim_msb__b16 cap_mim_msb__b8 cap_mim_msb__b4 cap_mim_msb__b2 cap_mim_msb__b1 cap_mim_msb__spare
print cap_mim_lsb__b4 cap_mim_lsb__b2 cap_mim_lsb__b1 cap_mim_lsb__split
.endc
.end
