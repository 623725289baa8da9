iguron 10 mV step on vreset in unity-gain reset
.include spice/neuron.spice
.include benches/reset_loop.inc
vhold hold_level 0 0

vsup vdd 0 {vdd}
vvr vreset_source 0 pwl(0 0.6 20u 0.6 20.01u 0.61)
rvr vreset_source vreset 1k
* wire at the loop-break point of the loop bench
vjoin inn sum dc 0

.control
set num_threads=1
tran 5n 40u
set wr_singlescale
set wr_vecnames
let out = v(xdut.out)
wrdata step.dat out
.endc
.end
