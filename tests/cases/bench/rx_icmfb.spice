* Stand-in for rx_icmfb: a kit nfet pair into an ideal gain stage
.subckt rx_icmfb vdd vss ibias inp inn out
xm1 dp inp tail vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=2
xm2 dn inn tail vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=2
itail tail vss 20u
rp vdd dp 20k
rn vdd dn 20k
rbias ibias vss 100k
eout out vss dn dp 1000
.ends rx_icmfb
