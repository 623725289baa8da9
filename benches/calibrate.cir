iguron calibration from enable, then the threshold approached by events and a slow ramp
.include spice/iguron.spice
.include spice/neuron.spice
.include benches/column.inc

vsup vdd 0 {vdd}
.param ramp_end=800u
.include benches/calibrate_events.inc
.end
