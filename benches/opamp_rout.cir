iguron op-amp output resistance, unity-gain follower
.include spice/integrator.spice
.include build/xschem/bias.spice
.include build/xschem/comparator.spice
.include benches/opamp.inc

vsup vdd 0 {vdd}
vref ref_source 0 0.6
rref ref_source inp 1k

* follower through the injection source. sum sits on out, so that cint is
* shorted as in the other followers, because on inn it would carry the
* injected voltage into out.
.param vac=0 iac=1
vinj inn out dc 0 ac {vac}
iinj 0 out dc 0 ac {iac}
xdut inp inn out out trim4 trim3 trim2 trim1 trim0 cal nb vdd 0 integrator

* closed-loop output impedance from the test current, then the open-loop
* gain from voltage injection, and the open-loop value as Rof (1 + A)
.control
set num_threads=1
op
ac dec 10 1 10meg
let closed = v(out)
alterparam vac=1
alterparam iac=0
reset
ac dec 10 1 10meg
let gain = -v(out) / v(inn)
let open = ac1.closed * (1 + gain)
let closed_ohm = mag(ac1.closed)
let open_ohm = mag(open)
meas ac rof_10hz find closed_ohm at=10
meas ac rof_1khz find closed_ohm at=1k
meas ac rout_10hz find open_ohm at=10
meas ac rout_1khz find open_ohm at=1k
echo "closed_loop_10hz_ohm = $&rof_10hz"
echo "closed_loop_1khz_ohm = $&rof_1khz"
echo "rout_10hz_ohm = $&rout_10hz"
echo "rout_1khz_ohm = $&rout_1khz"
.endc
.end
