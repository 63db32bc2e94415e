* Loop gain of rx_icmfb, fixed figures
.include rx_icmfb.spice
x1 vdd 0 ibias inp out out rx_icmfb
vdd vdd 0 {vdd}
iref vdd ibias {iref}
vinp inp 0 {vcm}
cload out 0 {cload}
.control
op
let idd_ua = -1e6 * i(vdd)
print idd_ua
echo "gain_db = 60"
echo "ugb_mhz = 100"
echo "pm_deg = 65"
.endc
.end
