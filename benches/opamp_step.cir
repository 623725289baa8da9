iguron op-amp 10 mV step, unity-gain follower
.include spice/integrator.spice
.include build/xschem/bias.spice
.include build/xschem/comparator.spice
.include benches/opamp.inc

vsup vdd 0 {vdd}
vin in_source 0 pwl(0 0.6 20u 0.6 20.01u 0.61)
rin in_source inp 1k

* follower: inn and sum on out, so that cint is shorted
xdut inp out out out trim4 trim3 trim2 trim1 trim0 cal nb vdd 0 integrator

.control
set num_threads=1
tran 5n 40u
set wr_singlescale
set wr_vecnames
let out = v(out)
wrdata step.dat out
.endc
.end
