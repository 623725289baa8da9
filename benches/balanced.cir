iguron balanced traffic, weight-8 events alternating between the ports after calibration
.include spice/iguron.spice
.include spice/neuron.spice
.include benches/column.inc

vsup vdd 0 {vdd}
vvr vreset_source 0 0.6
rvr vreset_source vreset 1k

* an idle window from 170 to 270 us gives the drift, then 40 pairs, each an
* excitatory strobe 0.5 us after a falling clock edge and an inhibitory one
* 0.5 us after the next rising edge
vexc exc_source 0 pulse(0 {vdd} 270.5u 5n 5n 1.5u 10u)
rexc exc_source exc_ev 1k
vinh inh_source 0 pulse(0 {vdd} 275.5u 5n 5n 1.5u 10u)
rinh inh_source inh_ev 1k
rew3 vdd exc_w3 1k
rew2 exc_w2 0 1k
rew1 exc_w1 0 1k
rew0 exc_w0 0 1k
riw3 vdd inh_w3 1k
riw2 inh_w2 0 1k
riw1 inh_w1 0 1k
riw0 inh_w0 0 1k

.control
set num_threads=1
save xdut.xcol.xcol.out xdut.xcol.sum vreset xdut.rst
tran 100n 670u
meas tran reset_end when v(xdut.rst) = 0.5 fall=1
meas tran idle_start find v(xdut.xcol.xcol.out) at=170u
meas tran idle_end find v(xdut.xcol.xcol.out) at=270u
meas tran train_end find v(xdut.xcol.xcol.out) at=669u
meas tran before_first find v(xdut.xcol.xcol.out) at=270.4u
meas tran after_first find v(xdut.xcol.xcol.out) at=275.4u
meas tran sum_level find v(xdut.xcol.sum) at=269u
meas tran reference find v(vreset) at=269u
let drift_per_us = (idle_end - idle_start) / 100
let net_mv = 1000 * (train_end - idle_end - 399 * drift_per_us)
let vo_mv = 1000 * (sum_level - reference)
let packet_mv = 1000 * (after_first - before_first - 5 * drift_per_us)
let drift_per_pair_pct = 100 * net_mv / (40 * packet_mv)
print reset_end vo_mv packet_mv net_mv drift_per_pair_pct
.endc
.end
