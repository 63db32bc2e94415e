Reset residual on C_SNS with a behavioural ICMFB OTA
* Behavioural study: no PDK model is loaded.

.param vcm=1.65 ccm=1p csns=0.5p cnode=1p cin=0.15p
.param gm0=0.76m ilim=100u adc=316.2 vos=2m
.param rout={adc/gm0}
.param dout=0.31 tclose=0.1n

* Unity-gain level that an ideal reset stores
.param veq={vcm+vos*adc/(1+adc)}

* Reset network, switch closed from tclose for treset
.subckt reset treset=5n gm={gm0}
Vinp inp 0 {vcm}
Bota 0 out I={ilim*tanh(gm*(v(inp)-v(inn)+vos)/ilim)}
Rout out hold {rout}
Vhold hold 0 {vcm}
Vnodep np 0 {vcm}
Vnoden nn 0 {vcm}
Cccmp out np {ccm} ic={-dout}
Cccmn out nn {ccm} ic={-dout}
Csnsp np inn {csns} ic={vcm-veq}
Csnsn nn inn {csns} ic={vcm-veq}
Cnodep np 0 {cnode} ic={vcm}
Cnoden nn 0 {cnode} ic={vcm}
Cin inn 0 {cin} ic={veq}
Vctl ctl 0 PULSE(0 1 {tclose-5p} 10p 10p {treset-10p} 1)
Sreset out inn ctl 0 rsw
.ends

.model rsw sw(vt=0.5 vh=0 ron=100 roff=1e12)

* One copy a reset time, one with the OTA off, one never opened
X5 reset treset=5n
X10 reset treset=10n
X20 reset treset=20n
X25 reset treset=25n
X30 reset treset=30n
X40 reset treset=40n
Xshare reset treset=500n gm=0
Xlong reset treset=500n

.control
set num_threads=1
tran 10p 150n 0 5p uic

* Check the state before the switch closes
meas tran out_start find v(xlong.out) at=0.05n
meas tran inn_start find v(xlong.inn) at=0.05n
let out_start_dv = out_start - 1.65
let inn_start_dv = inn_start - 1.65
print out_start_dv inn_start_dv

* Take the charge-shared level with the OTA off
meas tran share_level find v(xshare.out) at=0.6n
let charge_share_dv = share_level - 1.65
print charge_share_dv

* Take the stored level from the reset that never opens
meas tran veq_sim find v(xlong.inn) at=150n
let veq_sim_dv = veq_sim - 1.65
print veq_sim_dv

* Read inn 1 ns after each switch opens
meas tran inn_5 find v(x5.inn) at=6.1n
meas tran inn_10 find v(x10.inn) at=11.1n
meas tran inn_20 find v(x20.inn) at=21.1n
meas tran inn_25 find v(x25.inn) at=26.1n
meas tran inn_30 find v(x30.inn) at=31.1n
meas tran inn_40 find v(x40.inn) at=41.1n
let residual_5ns = abs(inn_5 - veq_sim)
let residual_10ns = abs(inn_10 - veq_sim)
let residual_20ns = abs(inn_20 - veq_sim)
let residual_25ns = abs(inn_25 - veq_sim)
let residual_30ns = abs(inn_30 - veq_sim)
let residual_40ns = abs(inn_40 - veq_sim)
print residual_5ns residual_10ns residual_20ns residual_25ns residual_30ns residual_40ns

* Find the reset times for the 0.75 mV band and its common-mode equivalent
let band = veq_sim - 0.75m
let band_cm = veq_sim - 0.75m/1.15
meas tran t_band when v(xlong.inn)=$&band rise=1
meas tran t_band_cm when v(xlong.inn)=$&band_cm rise=1
let reset_ns_band = (t_band - 0.1n)*1e9
let reset_ns_band_cm = (t_band_cm - 0.1n)*1e9
print reset_ns_band reset_ns_band_cm
.endc

.end
