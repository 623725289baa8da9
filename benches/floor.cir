iguron inhibitory weight-15 steps down to the lower end of vmem
.include spice/neuron.spice
.include benches/integrate.inc

vsup vdd 0 {vdd}

* 24 inhibitory events of weight 15, 4 us apart, take out from vreset to vss
vinh inh_source 0 pulse(0 {vdd} 10u 5n 5n 1.5u 4u 24)
rinh inh_source inh_ev 1k
rexc exc_ev 0 1k
rew3 exc_w3 0 1k
rew2 exc_w2 0 1k
rew1 exc_w1 0 1k
rew0 exc_w0 0 1k
riw3 vdd inh_w3 1k
riw2 vdd inh_w2 1k
riw1 vdd inh_w1 1k
riw0 vdd inh_w0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 106u 0 100n
let out = v(xdut.out)
wrdata floor.dat out
.endc
.end
