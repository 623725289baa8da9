* after done, 6 events of weight 15 and 13 of weight 1 (103 units) leave out
* about 5 mV below the trip, since a unit is about 2.38 mV against the
* extracted Cint. Then vreset ramps by 10 mV up to ramp_end (20 V/s in the
* calibrate bench), which carries the virtual ground and out with it.
vvr vreset_source 0 pwl(0 0.6 300u 0.6 {ramp_end} 0.61)
rvr vreset_source vreset 1k
vexc exc_source 0 pulse(0 {vdd} 200u 5n 5n 1.5u 4u 19)
rexc exc_source exc_ev 1k
vw3 w3_source 0 pwl(0 {vdd} 223u {vdd} 223.005u 0)
vw2 w2_source 0 pwl(0 {vdd} 223u {vdd} 223.005u 0)
vw1 w1_source 0 pwl(0 {vdd} 223u {vdd} 223.005u 0)
rw3 w3_source exc_w3 1k
rw2 w2_source exc_w2 1k
rw1 w1_source exc_w1 1k
rw0 vdd exc_w0 1k
rinh inh_ev 0 1k
riw3 inh_w3 0 1k
riw2 inh_w2 0 1k
riw1 inh_w1 0 1k
riw0 inh_w0 0 1k

* the run stops once fire has risen past three quarters of vdd on the ramp
btripped tripped 0 v = (time > 300u) * v(xdut.fire) / {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop when v(tripped) > 0.75
tran 100n 2.4m
let en_level = v(en)
let done_level = v(done)
let fire_level = v(xdut.fire)
let vmem_level = v(vmem)
let supply = v(vdd)
let trim4 = v(xdut.trim4)
let trim3 = v(xdut.trim3)
let trim2 = v(xdut.trim2)
let trim1 = v(xdut.trim1)
let trim0 = v(xdut.trim0)
wrdata calibrate.dat en_level done_level fire_level vmem_level supply trim4 trim3 trim2 trim1 trim0
.endc
