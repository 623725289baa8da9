iguron op-amp supply rejection, unity-gain follower
.include spice/integrator.spice
.include build/xschem/bias.spice
.include build/xschem/comparator.spice
.include benches/opamp.inc

vsup vdd 0 dc {vdd} ac 1
vref ref_source 0 0.6
rref ref_source inp 1k

* follower: inn and sum on out, so that cint is shorted
xdut inp out out out trim4 trim3 trim2 trim1 trim0 cal nb vdd 0 integrator

.control
set num_threads=1
op
ac dec 10 1 10meg
let psrr = -db(v(out))
meas ac low_db find psrr at=10
meas ac at_1khz find psrr at=1k
echo "psrr_10hz_db = $&low_db"
echo "psrr_1khz_db = $&at_1khz"
.endc
.end
