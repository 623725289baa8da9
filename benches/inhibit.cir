iguron long inhibitory burst, then excitation until the trip
.include spice/neuron.spice
.include benches/integrate.inc

vsup vdd 0 {vdd}

* 67 inhibitory events of weight 15 (1005 units), then excitatory weight 15
vinh inh_source 0 pulse(0 {vdd} 10u 5n 5n 1.5u 4u 67)
rinh inh_source inh_ev 1k
vexc exc_source 0 pulse(0 {vdd} 280u 5n 5n 1.5u 4u)
rexc exc_source exc_ev 1k
rew3 vdd exc_w3 1k
rew2 vdd exc_w2 1k
rew1 vdd exc_w1 1k
rew0 vdd exc_w0 1k
riw3 vdd inh_w3 1k
riw2 vdd inh_w2 1k
riw1 vdd inh_w1 1k
riw0 vdd inh_w0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100n 560u
let out = v(xdut.out)
let summing = v(sum)
let strobe = v(exc_ev)
let fire_level = v(fire)
let supply = v(vdd)
wrdata inhibit.dat out summing strobe fire_level supply
.endc
.end
