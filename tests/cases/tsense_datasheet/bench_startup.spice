* Start-up of probe_tsense from a supply ramp of 10 us
**.subckt bench_startup
Vsupply vdd GND pwl 0 0 10u {vdd}
Xdut vdd GND ve1 ve8 vbe probe_tsense
**** begin user architecture code

* Read the current through the core resistor 20 us after the ramp starts, in one of its heads
.control
save v(ve1) v(ve8) @r.xdut.xrcore.rend1[i]
tran 20n 20u 0 20n
meas tran core_a find @r.xdut.xrcore.rend1[i] at=20u
let core_ua = abs(core_a)*1e6
print core_ua
.endc

**** end user architecture code
**.ends
.GLOBAL GND
.end
