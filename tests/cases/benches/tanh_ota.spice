* Behavioural ICMFB OTA with a tanh-limited output current and finite gain
.subckt rx_icmfb vdd vss ibias inp inn out gm=0.44m isource=50u isink=50u adc=316 vos=0
Vibias ibias vss 0
Isupply vdd vss 100u
Bota vss out I={(v(inp) - v(inn) + vos > 0) ? isource*tanh(gm*(v(inp) - v(inn) + vos)/isource) : isink*tanh(gm*(v(inp) - v(inn) + vos)/isink)}
Rout out inp {adc/gm}
Cin inn vss 0.13p
.ends
