Reset of C_SNS from vcm beside a unity-gain reset
* Behavioural study: no PDK model is loaded.

.param vcm=1.65 vstep=0.15 ccm=1p cnode=1p csns=0.5p cin=0.13p
.param gm=0.76m ilim=100u gain=316.2 vos=2m
.param rout={gain/gm}
.param veq={vcm+vos*gain/(1+gain)}
.param edge=10p
.csparam vcm=vcm vstep=vstep veq=veq csns=csns cin=cin

.model readsw sw(vt=0.5 vh=0 ron=500 roff=1e12)
.model resetsw sw(vt=0.5 vh=0 ron=500 roff=1e12)

* Behavioural OTA with inp at vcm
.subckt ota inn out
Vplus plus 0 {vcm}
Bgm 0 out I={ilim*tanh(gm*(v(plus)-v(inn)+vos)/ilim)}
Rout out hold {rout}
Vhold hold 0 {vcm}
.ends

* One channel: ADC input nodes, C_CM plate and C_SNS plate
.subckt channel pos neg cm sense node0=1.65 cmv=0 snsv=0
Cpos pos 0 {cnode} ic={node0}
Cneg neg 0 {cnode} ic={node0}
Ccmp cm pos {ccm} ic={cmv}
Ccmn cm neg {ccm} ic={cmv}
Csnsp pos sense {csns} ic={snsv}
Csnsn neg sense {csns} ic={snsv}
.ends

* Reset from vcm: read A, reset slot, read B from 25 ns
* Both channels start in the reset state, so C_CM and C_SNS are empty and
* their free plates sit at the level of the nodes until the read switches close.
.subckt fromvcm
Xota inn out ota
Cin inn 0 {cin} ic={vcm}
Xa apos aneg acm asense channel node0={vcm+vstep}
Xb bpos bneg bcm bsense channel node0={vcm-vstep}
Sacm acm out readcm 0 readsw
Sasense asense inn readsense 0 readsw
Sbcm bcm out readb 0 readsw
Sbsense bsense inn readb 0 readsw
Sinn inn hold reset 0 resetsw
Sout out hold reset 0 resetsw
Sapos apos hold reset 0 resetsw
Saneg aneg hold reset 0 resetsw
Vhold hold 0 {vcm}
Vreadcm readcm 0 PULSE(1 0 {20n-edge/2} {edge} {edge} 1 2)
Vreadsense readsense 0 PULSE(1 0 {24.5n-edge/2} {edge} {edge} 1 2)
Vreset reset 0 PULSE(0 1 {20.5n-edge/2} {edge} {edge} {4n-edge} 1)
Vreadb readb 0 PULSE(0 1 {25n-edge/2} {edge} {edge} 1 2)
.ends

* Unity-gain reset: read A, then out tied to inn with the nodes at vcm
* The old scheme never emptied C_CM, so the read starts with out at vcm and
* C_CM holding the step, and C_SNS holds the unity-gain level vcm - veq.
.subckt unity start=20.5n stop=24.5n
Xota inn out ota
Cin inn 0 {cin} ic={veq}
Xa apos aneg acm asense channel node0={vcm+vstep} cmv={-vstep} snsv={vcm-veq}
Sacm acm out read 0 readsw
Sasense asense inn read 0 readsw
Sunity out inn reset 0 resetsw
Sapos apos hold reset 0 resetsw
Saneg aneg hold reset 0 resetsw
Vhold hold 0 {vcm}
Vread read 0 PULSE(1 0 {stop-edge/2} {edge} {edge} 1 2)
Vreset reset 0 PULSE(0 1 {start-edge/2} {edge} {edge} {stop-start-edge} 1)
.ends

Xvcm fromvcm
Xunity4 unity
Xunity5 unity start=20n stop=25n

.control
set num_threads=1
tran 5p 225n 0 5p uic

* Form the errors in the units they are printed in
* meas keeps only seven digits, so differences of microvolts on 1.65 V are
* formed before it reads them.
let out_mv = (v(xvcm.out) - vcm)*1e3
let inn_uv = (v(xvcm.inn) - vcm)*1e6
let nodes_uv = ((v(xvcm.apos) + v(xvcm.aneg))/2 - vcm)*1e6
let sns_uv = ((v(xvcm.apos) + v(xvcm.aneg))/2 - v(xvcm.asense))*1e6
let cm_b_mv = ((v(xvcm.bpos) + v(xvcm.bneg))/2 - vcm)*1e3
let u4_out_error = (v(xunity4.out) - vcm)*1e3
let u4_inn_error = (v(xunity4.inn) - veq)*1e3
let u4_sns_error = ((v(xunity4.apos) + v(xunity4.aneg))/2 - v(xunity4.asense) - (vcm - veq))*1e3
let u5_inn_error = (v(xunity5.inn) - veq)*1e3
let u5_sns_error = ((v(xunity5.apos) + v(xunity5.aneg))/2 - v(xunity5.asense) - (vcm - veq))*1e3
let inn_share = cin/(2*csns)

* Take the state that read A leaves
meas tran out_after_read_mv find out_mv at=19.9n
meas tran inn_start_uv find inn_uv at=20.4n
meas tran nodes_start_uv find nodes_uv at=20.4n
meas tran sns_start_uv find sns_uv at=20.4n

* Read the reset from vcm once every switch is open
* Nothing leaks off the floating plates, so the charge left at 24.5 ns holds.
meas tran residual_inn_uv find inn_uv at=24.75n
meas tran residual_nodes_uv find nodes_uv at=24.75n
meas tran residual_sns_uv find sns_uv at=24.75n

* Judge read B against its own final value
meas tran read_b_final_mv find cm_b_mv at=225n
meas tran read_b_out_mv find out_mv at=225n
let settle_error = abs(cm_b_mv - read_b_final_mv)
let band_mv = 0.005*vstep*1e3
meas tran read_b_settled when settle_error=$&band_mv cross=last
let read_b_settle_ns = read_b_settled*1e9 - 25
print read_b_settle_ns

* Read the unity-gain resets against the level an ideal reset stores
meas tran unity_out_read_mv find u4_out_error at=19.9n
meas tran unity4_inn_mv find u4_inn_error at=24.75n
meas tran unity4_sns_mv find u4_sns_error at=24.75n
meas tran unity5_inn_mv find u5_inn_error at=25.25n
meas tran unity5_sns_mv find u5_sns_error at=25.25n

* Carry each unity-gain residual to the final common mode of the next read
let unity4_cm_mv = unity4_sns_mv - inn_share*unity4_inn_mv
let unity5_cm_mv = unity5_sns_mv - inn_share*unity5_inn_mv
print unity4_cm_mv unity5_cm_mv
.endc

.end
