iguron op-amp common-mode rejection, follower with equal sources on both inputs
.include spice/integrator.spice
.include build/xschem/bias.spice
.include build/xschem/comparator.spice
.include benches/opamp.inc

vsup vdd 0 {vdd}
vref ref_source 0 0.6
rref ref_source ref 1k

* The same ac source moves both inputs, so out carries only the common-mode
* gain over one plus the open-loop gain, and v(out) is 1/CMRR. sum sits on
* out, so that cint is shorted as in the other followers, because on inn it
* would carry the source into out.
vcmp inp ref dc 0 ac 1
vcmn inn out dc 0 ac 1
xdut inp inn out out trim4 trim3 trim2 trim1 trim0 cal nb vdd 0 integrator

.control
set num_threads=1
op
ac dec 10 1 10meg
let cmrr = -db(v(out))
meas ac low_db find cmrr at=10
meas ac at_1khz find cmrr at=1k
echo "cmrr_10hz_db = $&low_db"
echo "cmrr_1khz_db = $&at_1khz"
.endc
.end
