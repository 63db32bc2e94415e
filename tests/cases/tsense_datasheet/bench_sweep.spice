* Temperature error of probe_tsense after a one-point trim, swept over temperature
**.subckt bench_sweep
Vsupply vdd GND {vdd}
Xdut vdd GND ve1 ve8 vbe probe_tsense
**** begin user architecture code

* Guess the mirror gate and the driver's gate near their working points. Without
* them the first solve can end where the resistor's voltage-dependent body has no
* physical meaning.
.nodeset v(xdut.vbp)={vdd-1.11135} v(xdut.ota_out)=0.669723

* Sweep from the trim temperature up and then down, so each sweep starts near the design point
.control
dc temp 35 70 5
dc temp 35 0 -5
let temp_up = 35 + vector(8)*5
let temp_down = 35 - vector(8)*5

* Trim VBE at 35 C by a term in proportion to delta VBE, then map mu with A
let mu_trim = (35 + 273.15)/713.899
let dvbe_trim = dc1.v(ve1)[0] - dc1.v(ve8)[0]
let offset = 9.32455*dvbe_trim*(1/mu_trim - 1) - dc1.v(vbe)[0]
let dvbe_up = dc1.v(ve1) - dc1.v(ve8)
let dvbe_down = dc2.v(ve1) - dc2.v(ve8)
let mu_up = 9.32455*dvbe_up/(dc1.v(vbe) + offset*dvbe_up/dvbe_trim + 9.32455*dvbe_up)
let mu_down = 9.32455*dvbe_down/(dc2.v(vbe) + offset*dvbe_down/dvbe_trim + 9.32455*dvbe_down)
let error_up = 713.899*mu_up - 273.15 - temp_up
let error_down = 713.899*mu_down - 273.15 - temp_down
let error_c = max(vecmax(abs(error_up)), vecmax(abs(error_down)))
let idd_ua = max(vecmax(-dc1.i(vsupply)), vecmax(-dc2.i(vsupply)))*1e6

* Print the coldest point for a hand check, then the figures
let vbe_first = dc2.v(vbe)[7]
let dvbe_first = dvbe_down[7]
let vbe_at_trim = dc1.v(vbe)[0]
let dvbe_at_trim = dvbe_trim
let error_first = error_down[7]
print vbe_first dvbe_first vbe_at_trim dvbe_at_trim error_first
print error_c idd_ua
.endc

**** end user architecture code
**.ends

* expanding   symbol:  probe_tsense.sym # of pins=5
.subckt probe_tsense vdd vss ve1 ve8 vbe
*.iopin vdd
*.iopin vss
*.opin ve1
*.iopin ve8
*.opin vbe
Xq1 vss vss ve1 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1 mult=1
Xq8 vss vss ve8 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=8 mult=8
Xqb vss vss vbe sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1 mult=1
Xrcore vr ve8 vss sky130_fd_pr__res_xhigh_po W=0.35 L=5.19 mult=1 m=1
Xmp1 ve1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmp8 vr vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmpb vbe vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmpd vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmpt tail vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmpa ota_m ve1 tail tail sky130_fd_pr__pfet_g5v0d10v5 L=2 W=28 nf=7 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmpr ota_out vr tail tail sky130_fd_pr__pfet_g5v0d10v5 L=2 W=28 nf=7 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmna ota_m ota_m vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1.2 W=28 nf=7 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmnr ota_out ota_m vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1.2 W=28 nf=7 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmnd vbp ota_out vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1.2 W=56 nf=14 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmnc vss ota_out vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1.2 W=52 nf=13 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmpk vdd ota_out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

.GLOBAL GND
.end
