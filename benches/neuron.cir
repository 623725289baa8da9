iguron column firing on mixed bursts on both ports
.include spice/iguron.spice
.include spice/neuron.spice
.include benches/column.inc
.include benches/neuron_train.inc

vsup vdd 0 {vdd}
vvr vreset_source 0 0.6
rvr vreset_source vreset 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100n 600u
let excitatory = v(exc_ev)
let inhibitory = v(inh_ev)
let accept = v(xdut.accept)
let fire = v(xdut.fire)
let reset = v(xdut.rst)
let spike_level = v(spike)
let supply = v(vdd)
let membrane = v(vmem)
wrdata neuron.dat excitatory inhibitory accept fire reset spike_level supply membrane
.endc
.end
