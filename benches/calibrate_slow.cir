iguron calibration, then the threshold approached by events and a ramp four times slower
.include spice/iguron.spice
.include spice/neuron.spice
.include benches/column.inc

vsup vdd 0 {vdd}
.param ramp_end=2.3m
.include benches/calibrate_events.inc
.end
