magic
tech sky130A
magscale 1 2
timestamp 0
<< labels >>
rlabel metal3 -400 80 -320 160 0 inp
port 1 nsew
rlabel metal3 -200 80 -120 160 0 inn
port 2 nsew
rlabel metal3 3400 240 3480 320 0 dp
port 3 nsew
rlabel metal3 3600 0 3680 80 0 dn
port 4 nsew
rlabel metal3 3500 0 3580 80 0 tail
port 5 nsew
rlabel metal1 -600 600 7600 720 0 vss
port 6 nsew
<< end >>
