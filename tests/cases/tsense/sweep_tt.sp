* run at tt, 3.3 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 
.temp 27
.param vdd=3.3
.include cells.spice
Vsupply vdd GND {vdd}
Xdut vdd GND ve1 ve8 vbe probe_tsense
.nodeset v(xdut.vbp)={vdd-1.11135} v(xdut.ota_out)=0.669723
.control
dc temp 35 70 5
dc temp 35 0 -5
let temp_up = 35 + vector(8)*5
let temp_down = 35 - vector(8)*5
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
let vbe_first = dc2.v(vbe)[7]
let dvbe_first = dvbe_down[7]
let vbe_at_trim = dc1.v(vbe)[0]
let dvbe_at_trim = dvbe_trim
let error_first = error_down[7]
print vbe_first dvbe_first vbe_at_trim dvbe_at_trim error_first
print error_c idd_ua
.endc
.GLOBAL GND
.param vdd=3.3
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
