iguron reset-loop gain and phase margin with weight-15 strobes of both ports held on sum
.include spice/neuron.spice
.include benches/reset_loop.inc
vhold hold_level 0 1

* An accepted strobe may still be high when rst rises, and its top plates
* then load sum in reset. A resistor from each bit's latch to vdd, present
* only in this bench, leaves the accepted state as the only operating point.
* It must outpull the latch's always-on keeper, which holds the other state
* against 10 uA, so it is 10 kohm. With the latch high it carries no current.
rlatch_exc0 xdut.xexc.xbit0.latch vdd 10k
rlatch_exc1 xdut.xexc.xbit1.latch vdd 10k
rlatch_exc2 xdut.xexc.xbit2.latch vdd 10k
rlatch_exc3 xdut.xexc.xbit3.latch vdd 10k
rlatch_inh0 xdut.xinh.xbit0.latch vdd 10k
rlatch_inh1 xdut.xinh.xbit1.latch vdd 10k
rlatch_inh2 xdut.xinh.xbit2.latch vdd 10k
rlatch_inh3 xdut.xinh.xbit3.latch vdd 10k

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
let rail = v(vdd)
let held = v(xdut.xexc.xbit0.sumon) / rail * v(xdut.xexc.xbit1.sumon) / rail * v(xdut.xexc.xbit2.sumon) / rail * v(xdut.xexc.xbit3.sumon) / rail
let held = held * v(xdut.xinh.xbit0.sumon) / rail * v(xdut.xinh.xbit1.sumon) / rail * v(xdut.xinh.xbit2.sumon) / rail * v(xdut.xinh.xbit3.sumon) / rail
echo "held = $&held"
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
* a figure only where every bit of both ports holds its top plate on sum
if op1.held > 0.8
  echo "phase_margin_deg = $&margin"
end
echo "unity_gain_hz = $&unity_hz"
echo "loop_gain_db = $&low_db"
.endc
.end
