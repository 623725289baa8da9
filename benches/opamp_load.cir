iguron op-amp alone as a follower with a direct load on out, Tian probe
.include spice/integrator.spice

vsup vdd 0 {vdd}
iib vdd ibias dc 100n
rib vdd ibias 1g
xbias ibias nb vreset vdd 0 bias
vvr vreset_source 0 0.6
rvr vreset_source vreset 1k
vcal cal_source 0 {vdd}
rcal cal_source cal 1k
rt4 vdd trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* follower: out drives inn through the probe; sum sits on out, so Cint
* carries no signal
.param cload=1p
xdut vreset inn out out trim4 trim3 trim2 trim1 trim0 cal nb vdd 0 integrator
cload out 0 {cload}

.param vac=1 iac=0
vinj inn out dc 0 ac {vac}
iinj 0 out dc 0 ac {iac}

.control
set num_threads=1
op
ac dec 20 1 100meg
let v_out = v(out)
let v_inn = v(inn)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1 100meg
let i_probe = i(vinj)
let tv = -ac1.v_out / ac1.v_inn
let ti = (1 + i_probe) / (-i_probe)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0
meas ac phase_at_unity find loop_deg when loop_db=0
let margin = 180 + phase_at_unity
echo "phase_margin_deg = $&margin"
echo "unity_gain_hz = $&unity_hz"
.endc
.end
