iguron reset-loop gain and phase margin, Tian probe between sum and inn
.include spice/neuron.spice
.include benches/reset_loop.inc
vhold hold_level 0 0

vsup vdd 0 {vdd}
vvr vreset_source 0 0.6
rvr vreset_source vreset 1k

* probe: voltage injection into inn, current injection into sum
.param vac=1 iac=0
vinj inn sum dc 0 ac {vac}
iinj 0 sum dc 0 ac {iac}

.control
set num_threads=1
op
ac dec 20 1 100meg
let v_sum = v(sum)
let v_inn = v(inn)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1 100meg
let i_probe = i(vinj)
let tv = -ac1.v_sum / ac1.v_inn
let ti = (1 + i_probe) / (-i_probe)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0
meas ac phase_at_unity find loop_deg when loop_db=0
meas ac low_db find loop_db at=10
let margin = 180 + phase_at_unity
echo "phase_margin_deg = $&margin"
echo "unity_gain_hz = $&unity_hz"
echo "loop_gain_db = $&low_db"
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop_db loop_deg
.endc
.end
