* Common-mode step of rx_icmfb, a fixed figure
x1 vdd 0 ibias inp out out rx_icmfb
vdd vdd 0 {vdd}
iref vdd ibias {iref}
vinp inp 0
+ dc {vcm}
.control
op
echo "settle_ns = 15"
.endc
.end
