* Offset of rx_icmfb in unity feedback
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include rx_icmfb.spice

x1 vdd 0 ibias inp out out rx_icmfb
vdd vdd 0 {vdd}
iref vdd ibias {iref}
vinp inp 0 {vcm}
cload out 0 {cload}

* Own copy of the block, which the runner must drop
.subckt rx_icmfb vdd vss ibias inp inn out
rshort inp out 1
.ends rx_icmfb

.control
op
let vos_mv = 1000 * (v(out) - v(inp))
print vos_mv
.endc
.end
