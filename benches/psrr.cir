iguron supply rejection in reset
.include spice/neuron.spice
.include benches/reset_loop.inc
vhold hold_level 0 0

vsup vdd 0 dc {vdd} ac 1
vvr vreset_source 0 0.6
rvr vreset_source vreset 1k
* wire at the loop-break point of the loop bench
vjoin inn sum dc 0

.control
set num_threads=1
op
ac dec 10 10 10meg
meas ac gain_1k find vdb(xdut.out) at=1k
let psrr_1k = -gain_1k
echo "at_1khz_db = $&psrr_1k"
.endc
.end
