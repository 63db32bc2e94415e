# Corners of the block with small rows on the fake figures

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vcm = 1.65, cload = 1e-12, ccm = 1e-12, cnode = 1e-12, csns = 0.5e-12, vstep = 0.15, iref = 10e-6}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 2.97
temp = 85
res = "high"
cap = "high"
params = {vcm = 1.65, cload = 1e-12, ccm = 1e-12, cnode = 1e-12, csns = 0.5e-12, vstep = 0.15, iref = 10e-6}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 2.97
temp = 0
res = "high"
cap = "high"
params = {vcm = 1.65, cload = 1e-12, ccm = 1e-12, cnode = 1e-12, csns = 0.5e-12, vstep = 0.15, iref = 10e-6}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.63
temp = 85
res = "low"
cap = "low"
params = {vcm = 1.65, cload = 1e-12, ccm = 1e-12, cnode = 1e-12, csns = 0.5e-12, vstep = 0.15, iref = 10e-6}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.63
temp = 0
res = "low"
cap = "low"
params = {vcm = 1.65, cload = 1e-12, ccm = 1e-12, cnode = 1e-12, csns = 0.5e-12, vstep = 0.15, iref = 10e-6}

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
unit = "dB"

[[spec]]
name = "supply"
figure = "ac.idd_ua"
max = 250
unit = "uA"

[[spec]]
name = "settle"
figure = "cmstep.settle_ns"
max = 20
unit = "ns"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -10
max = 10
unit = "mV"
samples = 40
statistic = "3sigma"

[[spec]]
name = "noise"
figure = "noise.vn_nv"
max = 10
unit = "nV/rtHz"
stretch = true

[[spec]]
name = "area"
figure = "rx_icmfb.area_um2"
max = 2000
unit = "um2"
stretch = true
