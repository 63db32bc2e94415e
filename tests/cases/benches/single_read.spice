* Single read of the read network from the reset state, judged 400 ns after it starts
Vsupply vdd 0 {vdd}
Iref vdd ibias {iref}
Vvcm vcm 0 {vcm}
Vhigh high 0 {vcm+vstep}
Xdut vdd 0 ibias vcm inn out rx_icmfb

* Hold the nodes and both plates of C_CM and C_SNS at vcm + vstep, and inn and out at vcm
Vhold hold 0 pwl(0 1 0.99n 1 1.01n 0)
Shold_p p high hold 0 rsw
Shold_n n high hold 0 rsw
Shold_cm cm high hold 0 rsw
Shold_sns sns high hold 0 rsw
Shold_out out vcm hold 0 rsw
Shold_inn inn vcm hold 0 rsw

* Read network of one channel, read from 1.5 ns
Cccm_p p cm {ccm}
Cccm_n n cm {ccm}
Cnode_p p 0 {cnode}
Cnode_n n 0 {cnode}
Csns_p p sns {csns}
Csns_n n sns {csns}
Vread read 0 pwl(0 0 1.49n 0 1.51n 1)
Sread_cm cm out read 0 rsw
Sread_sns sns inn read 0 rsw
.model rsw sw vt=0.5 vh=0 ron=500 roff=1e12

.control
tran 10p 402.5n 0 50p
let cm = (v(p) + v(n))/2
meas tran final find cm at=401.5n
let deviation = abs(cm - final)
meas tran settled when deviation=0.75m cross=last
let single_ns = settled*1e9 - 1.5
print single_ns
.endc
.end
