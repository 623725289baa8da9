iguron idle supply current after calibration, no events
.include spice/iguron.spice
.include spice/neuron.spice
.include benches/column.inc

vsup vdd 0 {vdd}
vvr vreset_source 0 0.6
rvr vreset_source vreset 1k
rexc exc_ev 0 1k
rew3 exc_w3 0 1k
rew2 exc_w2 0 1k
rew1 exc_w1 0 1k
rew0 exc_w0 0 1k
rinh inh_ev 0 1k
riw3 inh_w3 0 1k
riw2 inh_w2 0 1k
riw1 inh_w1 0 1k
riw0 inh_w0 0 1k

* the bias source hangs from vdd, so the supply current includes it
.control
set num_threads=1
tran 100n 400u
meas tran supply_avg avg i(vsup) from=200u to=400u
let current_ua = -1e6 * supply_avg
echo "current_ua = $&current_ua"
.endc
.end
