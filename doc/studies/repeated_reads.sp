Ten reads of one channel with and without the S_i reset of C_CM
* Behavioural study: no PDK model is loaded.

.param vcm=1.65 vstep=0.15 ccm=1p cnode=1p csns=0.5p cin=0.13p
.param gm=0.76m ilim=100u gain=316.2
.param rout={gain/gm}
.param edge=10p
.csparam vcm=vcm

.model readsw sw(vt=0.5 vh=0 ron=500 roff=1e12)
.model resetsw sw(vt=0.5 vh=0 ron=500 roff=1e12)

* Behavioural OTA with inp at vcm
.subckt ota inn out offset=0
Vplus plus 0 {vcm}
Bgm 0 out I={ilim*tanh(gm*(v(plus)-v(inn)+offset)/ilim)}
Rout out hold {rout}
Vhold hold 0 {vcm}
.ends

* One channel read every 25 ns
* Read 0 to 20 ns, reset from vcm 20.5 to 24.5 ns, next read from 25 ns.
* The channel's integration is a step of the ground plate of cnode at
* 24.75 ns, while the nodes and both free plates float, so each node moves
* by exactly the step. C_CM is emptied in the reset slot only when clear=1.
.subckt channel step=0 offset=0 clear=0
Xota inn out ota offset={offset}
Cin inn 0 {cin} ic={vcm}
Cpos pos base {cnode} ic={vcm+step}
Cneg neg base {cnode} ic={vcm+step}
Ccmp cm pos {ccm} ic=0
Ccmn cm neg {ccm} ic=0
Csnsp pos sense {csns} ic=0
Csnsn neg sense {csns} ic=0
Scm cm out readcm 0 readsw
Ssense sense inn readsense 0 readsw
Sinn inn hold reset 0 resetsw
Sout out hold reset 0 resetsw
Spos pos hold reset 0 resetsw
Sneg neg hold reset 0 resetsw
Sclear cm hold clearing 0 resetsw
Vhold hold 0 {vcm}
Vreadcm readcm 0 PULSE(1 0 {20n-edge/2} {edge} {edge} {5n-edge} 25n)
Vreadsense readsense 0 PULSE(1 0 {24.5n-edge/2} {edge} {edge} {0.5n-edge} 25n)
Vreset reset 0 PULSE(0 1 {20.5n-edge/2} {edge} {edge} {4n-edge} 25n)
Bclearing clearing 0 V={clear*v(reset)}
Vbase base 0 PWL(0 0
+ 24.7n 0 24.8n {step}
+ 49.7n {step} 49.8n {2*step}
+ 74.7n {2*step} 74.8n {3*step}
+ 99.7n {3*step} 99.8n {4*step}
+ 124.7n {4*step} 124.8n {5*step}
+ 149.7n {5*step} 149.8n {6*step}
+ 174.7n {6*step} 174.8n {7*step}
+ 199.7n {7*step} 199.8n {8*step}
+ 224.7n {8*step} 224.8n {9*step})
.ends

Xstepfloat channel step={vstep}
Xstepclear channel step={vstep} clear=1
Xoffsetfloat channel offset=3m
Xoffsetclear channel offset=3m clear=1

.control
set num_threads=1
tran 5p 250n 0 5p uic

* Put the run on a 5 ps grid so that every read ends on a known index
linearize

* Print out and the common mode at the end of every read
* Read k ends at 25 ns * (k - 1) + 19.9 ns, 0.1 ns before C_CM leaves out.
foreach case stepfloat stepclear offsetfloat offsetclear
  let cm_error = ((v(x{$case}.pos) + v(x{$case}.neg))/2 - vcm)*1e3
  let read = 1
  while read <= 10
    let index = 5000*(read - 1) + 3980
    let out_{$case}_{$&read} = v(x{$case}.out)[index]
    let cm_{$case}_{$&read}_mv = cm_error[index]
    print out_{$case}_{$&read} cm_{$case}_{$&read}_mv
    let read = read + 1
  end
end

* Print what each reset leaves on C_SNS, 0.1 ns before it opens
foreach case stepfloat stepclear offsetfloat offsetclear
  let sns_error = ((v(x{$case}.pos) + v(x{$case}.neg))/2 - v(x{$case}.sense))*1e3
  let read = 1
  while read <= 9
    let index = 5000*(read - 1) + 4880
    let sns_{$case}_{$&read}_mv = sns_error[index]
    print sns_{$case}_{$&read}_mv
    let read = read + 1
  end
end
.endc

.end
