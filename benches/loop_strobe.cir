iguron reset-loop gain and phase margin with weight-15 strobes of both ports held on sum
.include spice/neuron.spice
.include benches/reset_loop.inc
vhold hold_level 0 1

* An accepted strobe may still be high when rst rises, and its top plates
* then load sum in reset. The latches are started in the accepted state.
.nodeset v(xdut.xexc.xbit0.latch)={vdd} v(xdut.xexc.xbit1.latch)={vdd} v(xdut.xexc.xbit2.latch)={vdd} v(xdut.xexc.xbit3.latch)={vdd}
.nodeset v(xdut.xinh.xbit0.latch)={vdd} v(xdut.xinh.xbit1.latch)={vdd} v(xdut.xinh.xbit2.latch)={vdd} v(xdut.xinh.xbit3.latch)={vdd}
.nodeset v(xdut.xexc.xbit0.sel)={vdd} v(xdut.xexc.xbit0.selb)=0 v(xdut.xexc.xbit1.sel)={vdd} v(xdut.xexc.xbit1.selb)=0 v(xdut.xexc.xbit2.sel)={vdd} v(xdut.xexc.xbit2.selb)=0 v(xdut.xexc.xbit3.sel)={vdd} v(xdut.xexc.xbit3.selb)=0
.nodeset v(xdut.xinh.xbit0.sel)={vdd} v(xdut.xinh.xbit0.selb)=0 v(xdut.xinh.xbit1.sel)={vdd} v(xdut.xinh.xbit1.selb)=0 v(xdut.xinh.xbit2.sel)={vdd} v(xdut.xinh.xbit2.selb)=0 v(xdut.xinh.xbit3.sel)={vdd} v(xdut.xinh.xbit3.selb)=0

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
let held = v(xdut.xexc.xbit3.sumon) * v(xdut.xinh.xbit0.sumon) / v(vdd) / v(vdd)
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
* a figure only where the operating point kept both ports' latches set
if op1.held > 0.8
  echo "phase_margin_deg = $&margin"
end
echo "unity_gain_hz = $&unity_hz"
echo "loop_gain_db = $&low_db"
.endc
.end
