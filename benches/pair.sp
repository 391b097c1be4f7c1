* pair: systematic offset of each differential pair, no mismatch
* A differential input is swept around zero, split evenly about the common mode; the offset is
* the input difference at which the two drain currents are equal. The PMOS pairs' common mode is
* a third of the supply, which keeps their tail below the supply on SKY130 (VSG near 1 V).
* Drains are held by sources at two thirds (NMOS) and one third (PMOS) of the supply.

.param vdd=1.8 itail=20u
vsup vdd 0 {vdd}
vdiff diff 0 0
ecmn cmn 0 vdd 0 0.5
egpn gp cmn diff 0 0.5
egnn gn cmn diff 0 -0.5
ecmp cmp 0 vdd 0 0.3333
egpp gpp cmp diff 0 0.5
egnp gnp cmp diff 0 -0.5

* NMOS pairs: tail current to ground
xidn ida idb gp gn ids 0 pair_id_n
iidn ids 0 {itail}
vidna ida dn 0
vidnb idb dn 0
xccn cda cdb gp gn cds 0 pair_cc_n
iccn cds 0 {itail}
vccna cda dn 0
vccnb cdb dn 0
edn dn 0 vdd 0 0.6667

* PMOS pairs: tail current from the supply
xidp ipa ipb gpp gnp ips vdd pair_id_p
iidp vdd ips {itail}
vidpa ipa dp 0
vidpb ipb dp 0
xccp qpa qpb gpp gnp qps vdd pair_cc_p
iccp vdd qps {itail}
vccpa qpa dp 0
vccpb qpb dp 0
edp dp 0 vdd 0 0.3333

.control
dc vdiff -5m 5m 5u
let bal_idn = i(vidna) - i(vidnb)
let bal_ccn = i(vccna) - i(vccnb)
let bal_idp = i(vidpa) - i(vidpb)
let bal_ccp = i(vccpa) - i(vccpb)
meas dc vbal_idn when bal_idn=0
meas dc vbal_ccn when bal_ccn=0
meas dc vbal_idp when bal_idp=0
meas dc vbal_ccp when bal_ccp=0
let offset_signed_uv = vbal_idn * 1e6
print offset_signed_uv
let offset_uv = abs(offset_signed_uv)
print offset_uv
let offset_signed_uv = vbal_ccn * 1e6
print offset_signed_uv
let offset_uv = abs(offset_signed_uv)
print offset_uv
let offset_signed_uv = vbal_idp * 1e6
print offset_signed_uv
let offset_uv = abs(offset_signed_uv)
print offset_uv
let offset_signed_uv = vbal_ccp * 1e6
print offset_signed_uv
let offset_uv = abs(offset_signed_uv)
print offset_uv
.endc
.end
