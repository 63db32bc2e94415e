* Behavioural ICMFB OTA with two poles, an input resistor for noise and an input offset
.subckt rx_icmfb vdd vss ibias inp inn out gm=0.86m adc=1000 fp2=300meg cout=0.05p vos=0
Vibias ibias vss 0
Isupply vdd vss 100u
Rnoise inp noisy_inp 1k
Voffset shifted_inp noisy_inp {vos}
Gfirst vss pole2 shifted_inp inn 1m
Rpole2 pole2 vss 1k noisy=0
Cpole2 pole2 vss {1/(6.283185307179586*1k*fp2)}
Gout vss out pole2 vss {gm}
Rout out inp {adc/gm} noisy=0
Cout out vss {cout}
Cin inn vss 0.13p
.ends
