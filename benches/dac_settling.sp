* settling: pin-to-plate delay, bottom plate time constant and top plate settling of each capacitor of sar_dac
* Every capacitor starts on VCM with TRACK high and both top plates on VCM through a bench switch.
* At release the switch opens and TRACK falls, as at the end of sampling. Then P_DOWN[8] to
* P_DOWN[0] rise one after another, a step apart, with edges like a logic output's. Capacitor K's
* window runs from its edge to the next one, and its final values are read at the window's end.
* A move kicks the plates of the other capacitors through the top plate, and their switches to VCM
* take it back through their transmission gates within a few ns, so the step is 15 ns.
* With the RC extraction v(xdut.bpK) is the piece of the net that keeps its name.
* benches/dac_settling.py turns the printed times into figures. Printed for capacitor K, in s and V,
* side S (p: BPK, n: BNK): pin_s_K, the pin's 50 % crossing; start_v_S_K and final_v_S_K, the
* bottom plate before the edge and at the window's end; t50_s_S_K, t90_s_S_K and t99_s_S_K, its last
* crossings of 50, 90 and 99 % of its step; top_final_v_K and top_early_v_K, v(TOPP) - v(TOPN) at
* the window's end and the tail before it; top_s_K, the last time that this differs from its final
* value by half an LSB, (VREFP - VREFN) / 511 / 2.

.param vdd=1.8 vrefp=1.4 vrefn=0.4 vcm=0.9
.param edge=100p release=2n start=5n step=15n tail=10n
.csparam half = {vdd / 2}
.csparam half_lsb = {(vrefp - vrefn) / 511 / 2}
.csparam start = {start}
.csparam step = {step}
.csparam tail = {tail}
.csparam vrefp_v = {vrefp}
.csparam vrefn_v = {vrefn}
.csparam vcm_v = {vcm}

vsup vdd 0 {vdd}
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
vcm cm 0 {vcm}

* top plates on VCM until release
vhold hold 0 pwl(0 1 {release} 1 {release + edge} 0)
shold_p topp cm hold 0 hold
shold_n topn cm hold 0 hold
.model hold sw vt=0.5 vh=0 ron=10 roff=1e12
vtrack track 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)

vup8 up8 0 0
vup7 up7 0 0
vup6 up6 0 0
vup5 up5 0 0
vup4 up4 0 0
vup3 up3 0 0
vup2 up2 0 0
vup1 up1 0 0
vup0 up0 0 0
vdown8 down8 0 pwl(0 0 {start} 0 {start + edge} {vdd})
vdown7 down7 0 pwl(0 0 {start + step} 0 {start + step + edge} {vdd})
vdown6 down6 0 pwl(0 0 {start + 2 * step} 0 {start + 2 * step + edge} {vdd})
vdown5 down5 0 pwl(0 0 {start + 3 * step} 0 {start + 3 * step + edge} {vdd})
vdown4 down4 0 pwl(0 0 {start + 4 * step} 0 {start + 4 * step + edge} {vdd})
vdown3 down3 0 pwl(0 0 {start + 5 * step} 0 {start + 5 * step + edge} {vdd})
vdown2 down2 0 pwl(0 0 {start + 6 * step} 0 {start + 6 * step + edge} {vdd})
vdown1 down1 0 pwl(0 0 {start + 7 * step} 0 {start + 7 * step + edge} {vdd})
vdown0 down0 0 pwl(0 0 {start + 8 * step} 0 {start + 8 * step + edge} {vdd})

xdut topp topn up8 up7 up6 up5 up4 up3 up2 up1 up0 down8 down7 down6 down5 down4 down3 down2 down1
+ down0 track refp refn cm vdd 0 sar_dac

* KLU: seven times faster than the default solver on the RC extraction, same crossings
.option klu

.control
let stop = start + 9 * step
* with a 20 ps step limit capacitor 8's crossings at tt came within 0.7 ps of a 5 ps limit's
tran 1p $&stop 0 20p
print vrefp_v vrefn_v vcm_v half_lsb
let top = v(topp) - v(topn)
foreach k 8 7 6 5 4 3 2 1 0
  let edge_at = start + (8 - $k) * step
  let before = edge_at - 1e-10
  let window_end = edge_at + step - 1e-10
  let window_early = window_end - tail
  meas tran pin_s_$k when v(down$k)=$&half cross=last from=$&before to=$&window_end
  meas tran start_v_p_$k find v(xdut.bp$k) at=$&before
  meas tran final_v_p_$k find v(xdut.bp$k) at=$&window_end
  let swing = final_v_p_$k - start_v_p_$k
  let level_50 = start_v_p_$k + 0.5 * swing
  let level_90 = start_v_p_$k + 0.9 * swing
  let level_99 = start_v_p_$k + 0.99 * swing
  meas tran t50_s_p_$k when v(xdut.bp$k)=$&level_50 cross=last from=$&before to=$&window_end
  meas tran t90_s_p_$k when v(xdut.bp$k)=$&level_90 cross=last from=$&before to=$&window_end
  meas tran t99_s_p_$k when v(xdut.bp$k)=$&level_99 cross=last from=$&before to=$&window_end
  meas tran start_v_n_$k find v(xdut.bn$k) at=$&before
  meas tran final_v_n_$k find v(xdut.bn$k) at=$&window_end
  let swing = final_v_n_$k - start_v_n_$k
  let level_50 = start_v_n_$k + 0.5 * swing
  let level_90 = start_v_n_$k + 0.9 * swing
  let level_99 = start_v_n_$k + 0.99 * swing
  meas tran t50_s_n_$k when v(xdut.bn$k)=$&level_50 cross=last from=$&before to=$&window_end
  meas tran t90_s_n_$k when v(xdut.bn$k)=$&level_90 cross=last from=$&before to=$&window_end
  meas tran t99_s_n_$k when v(xdut.bn$k)=$&level_99 cross=last from=$&before to=$&window_end
  meas tran top_final_v_$k find top at=$&window_end
  meas tran top_early_v_$k find top at=$&window_early
  let distance = abs(top - top_final_v_$k)
  meas tran top_s_$k when distance=$&half_lsb cross=last from=$&before to=$&window_end
end
.endc
.end
