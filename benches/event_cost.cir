iguron cost of ten events on the calibrated column
.include spice/iguron.spice
.include spice/neuron.spice
.include benches/column.inc

vsup vdd 0 {vdd}
vvr vreset_source 0 0.6
rvr vreset_source vreset 1k

* eight excitatory events of weights 12 5 15 1 9 3 7 10 and two inhibitory
* ones of 4 and 6, 4 us apart from 200 us, 52 units net so that the window
* holds no spike; each weight settles 1 us before its strobe
vexc exc_source 0 pwl(0 0 200u 0 200.005u {vdd} 201.5u {vdd} 201.505u 0
+ 204u 0 204.005u {vdd} 205.5u {vdd} 205.505u 0 208u 0 208.005u {vdd} 209.5u {vdd} 209.505u 0
+ 216u 0 216.005u {vdd} 217.5u {vdd} 217.505u 0 220u 0 220.005u {vdd} 221.5u {vdd} 221.505u 0
+ 224u 0 224.005u {vdd} 225.5u {vdd} 225.505u 0 232u 0 232.005u {vdd} 233.5u {vdd} 233.505u 0
+ 236u 0 236.005u {vdd} 237.5u {vdd} 237.505u 0)
rexc exc_source exc_ev 1k
vew3 ew3_source 0 pwl(0 0 199u 0 199.005u {vdd} 203u {vdd} 203.005u 0 207u 0 207.005u {vdd}
+ 215u {vdd} 215.005u 0 219u 0 219.005u {vdd} 223u {vdd} 223.005u 0 235u 0 235.005u {vdd})
rew3 ew3_source exc_w3 1k
vew2 ew2_source 0 pwl(0 0 199u 0 199.005u {vdd} 215u {vdd} 215.005u 0 231u 0 231.005u {vdd}
+ 235u {vdd} 235.005u 0)
rew2 ew2_source exc_w2 1k
vew1 ew1_source 0 pwl(0 0 207u 0 207.005u {vdd} 215u {vdd} 215.005u 0 223u 0 223.005u {vdd})
rew1 ew1_source exc_w1 1k
vew0 ew0_source 0 pwl(0 0 203u 0 203.005u {vdd} 235u {vdd} 235.005u 0)
rew0 ew0_source exc_w0 1k
vinh inh_source 0 pwl(0 0 212u 0 212.005u {vdd} 213.5u {vdd} 213.505u 0
+ 228u 0 228.005u {vdd} 229.5u {vdd} 229.505u 0)
rinh inh_source inh_ev 1k
riw3 inh_w3 0 1k
viw2 iw2_source 0 pwl(0 0 211u 0 211.005u {vdd} 231u {vdd} 231.005u 0)
riw2 iw2_source inh_w2 1k
viw1 iw1_source 0 pwl(0 0 227u 0 227.005u {vdd} 231u {vdd} 231.005u 0)
riw1 iw1_source inh_w1 1k
riw0 inh_w0 0 1k

* the analysis pauses at 198 us, and the usage reported there and at the end
* gives the cost of the window
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop when time > 198u
tran 100n 240u
rusage time traniter accept
delete all
resume
rusage time traniter accept
let excitatory = v(exc_ev)
let inhibitory = v(inh_ev)
let accept = v(xdut.accept)
let supply = v(vdd)
wrdata event_cost.dat excitatory inhibitory accept supply
.endc
.end
