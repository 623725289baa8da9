iguron charge per spike, weight-1 events every 4 us from the end of calibration to the first spike
.include spice/iguron.spice
.include spice/neuron.spice
.include benches/column.inc

vsup vdd 0 {vdd}
vvr vreset_source 0 0.6
rvr vreset_source vreset 1k
vexc exc_source 0 pulse(0 {vdd} 200u 5n 5n 1.5u 4u)
rexc exc_source exc_ev 1k
rew3 exc_w3 0 1k
rew2 exc_w2 0 1k
rew1 exc_w1 0 1k
rew0 vdd exc_w0 1k
rinh inh_ev 0 1k
riw3 inh_w3 0 1k
riw2 inh_w2 0 1k
riw1 inh_w1 0 1k
riw0 inh_w0 0 1k

* the run stops once the first spike has risen past three quarters of vdd,
* with the trip and the last packet behind it
bspiked spiked 0 v = v(spike) / {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save exc_ev xdut.accept xdut.fire xdut.rst xdut.xcol.xcol.out vth vreset vdd spiked
stop when v(spiked) > 0.75
tran 100n 720u
let strobe = v(exc_ev)
let accept = v(xdut.accept)
let fire = v(xdut.fire)
let reset = v(xdut.rst)
let out = v(xdut.xcol.xcol.out)
let threshold = v(vth)
let reference = v(vreset)
let supply = v(vdd)
wrdata charge.dat strobe accept fire reset out threshold reference supply
.endc
.end
