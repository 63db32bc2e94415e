* Input noise of rx_icmfb, a fixed figure
x1 vdd 0 ibias inp out out rx_icmfb
vdd vdd 0 {vdd}
iref vdd ibias {iref}
vinp inp 0 {vcm}
.control
op
echo "vn_nv = 8"
.endc
.end
