* linearity: capacitances of both sides of sar_dac, for the behavioural loop
* TOPP and TOPN sit on sources at VCM and TRACK is low, so the LSB top plates float. Each AC run puts
* 1 V on VREFP, with one capacitor's control set or none, on one top plate's source, or on VCM. The
* current into a top source over jw is the charge on that top plate, in fF, and v(LSBP) or v(LSBN)
* the share on the LSB top plate; the post script solves them for the capacitances.

.param vdd=1.8 vrefp=1.4 vrefn=0.4 vcm=0.9
.csparam high = {vdd}
vsup vdd 0 {vdd}
vrefp refp 0 dc {vrefp} ac 0
vrefn refn 0 {vrefn}
vcm cm 0 dc {vcm} ac 0
vtopp topp 0 dc {vcm} ac 0
vtopn topn 0 dc {vcm} ac 0
vtrack track 0 0
vup8 up8 0 0
vup7 up7 0 0
vup6 up6 0 0
vup5 up5 0 0
vup4 up4 0 0
vup3 up3 0 0
vup2 up2 0 0
vup1 up1 0 0
vup0 up0 0 0
vdown8 down8 0 0
vdown7 down7 0 0
vdown6 down6 0 0
vdown5 down5 0 0
vdown4 down4 0 0
vdown3 down3 0 0
vdown2 down2 0 0
vdown1 down1 0 0
vdown0 down0 0 0
xdut topp topn up8 up7 up6 up5 up4 up3 up2 up1 up0 down8 down7 down6 down5 down4 down3 down2 down1
+ down0 track refp refn cm vdd 0 sar_dac
* the LSB top plates at VCM for the operating point, as after tracking; at 100 kHz each inductor
* adds -1/(w^2 L), -2.5e-6 fF
lholdp xdut.lsbp cm 1e9
lholdn xdut.lsbn cm 1e9

.control
set numdgt = 10
let w = 2 * pi * 1e5
let femto = 1e15

* every capacitor on VCM: VREFP's wiring and the switches that are off, which every run through
* VREFP holds too
alter vrefp acmag = 1
ac lin 1 1e5 1e5
let charge_p_idle = imag(i(vtopp)) / w * femto
let share_p_idle = real(v(xdut.lsbp))
let charge_n_idle = imag(i(vtopn)) / w * femto
let share_n_idle = real(v(xdut.lsbn))
print charge_p_idle share_p_idle charge_n_idle share_n_idle

* P side: P_UP puts a P capacitor on VREFP; N side: P_DOWN
foreach bit 8 7 6 5 4 3
alter vup$bit dc = $&high
ac lin 1 1e5 1e5
let cap_p_$bit = imag(i(vtopp)) / w * femto
print cap_p_$bit
alter vup$bit dc = 0
alter vdown$bit dc = $&high
ac lin 1 1e5 1e5
let cap_n_$bit = imag(i(vtopn)) / w * femto
print cap_n_$bit
alter vdown$bit dc = 0
end
foreach bit 2 1 0
alter vup$bit dc = $&high
ac lin 1 1e5 1e5
let charge_p_$bit = imag(i(vtopp)) / w * femto
let share_p_$bit = real(v(xdut.lsbp))
print charge_p_$bit share_p_$bit
alter vup$bit dc = 0
alter vdown$bit dc = $&high
ac lin 1 1e5 1e5
let charge_n_$bit = imag(i(vtopn)) / w * femto
let share_n_$bit = real(v(xdut.lsbn))
print charge_n_$bit share_n_$bit
alter vdown$bit dc = 0
end
alter vrefp acmag = 0

* a top plate's own drive, every bottom plate on VCM; the source's current flows out of it
alter vtopp acmag = 1
ac lin 1 1e5 1e5
let charge_p_top = -imag(i(vtopp)) / w * femto
let share_p_top = real(v(xdut.lsbp))
print charge_p_top share_p_top
alter vtopp acmag = 0
alter vtopn acmag = 1
ac lin 1 1e5 1e5
let charge_n_top = -imag(i(vtopn)) / w * femto
let share_n_top = real(v(xdut.lsbn))
print charge_n_top share_n_top
alter vtopn acmag = 0

* the split capacitor alone: every bottom plate on a reference and 1 V on VCM, once with the LSB
* top plates floating and once held on VCM by their track switches; the difference in charge over
* the difference in share is the split, whatever couples the LSB bottom plates to the top plates
foreach bit 8 7 6 5 4 3 2 1 0
alter vup$bit dc = $&high
end
alter vcm acmag = 1
ac lin 1 1e5 1e5
let charge_p_float = imag(i(vtopp)) / w * femto
let share_p_float = real(v(xdut.lsbp))
let charge_n_float = imag(i(vtopn)) / w * femto
let share_n_float = real(v(xdut.lsbn))
print charge_p_float share_p_float charge_n_float share_n_float
alter vtrack dc = $&high
ac lin 1 1e5 1e5
let charge_p_held = imag(i(vtopp)) / w * femto
let share_p_held = real(v(xdut.lsbp))
let charge_n_held = imag(i(vtopn)) / w * femto
let share_n_held = real(v(xdut.lsbn))
print charge_p_held share_p_held charge_n_held share_n_held
.endc
.end
