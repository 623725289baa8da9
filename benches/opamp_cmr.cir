iguron op-amp input common-mode range, unity-gain follower
.include spice/integrator.spice
.include build/xschem/bias.spice
.include build/xschem/comparator.spice
.include benches/opamp.inc

vsup vdd 0 {vdd}
vin in_source 0 0.6
rin in_source inp 1k

* follower: inn and sum on out, so that cint is shorted
xdut inp out out out trim4 trim3 trim2 trim1 trim0 cal nb vdd 0 integrator

* the range is where the follower's error stays within 1 mV of its value
* at 0.6 V
.control
set num_threads=1
let supply = @vsup[dc]
dc vin 0 $&supply 0.005
let error = v(out) - v(in_source)
meas dc centre find error at=0.6
let departure = abs(error - centre)
meas dc low_v when departure=1m fall=1
meas dc high_v when departure=1m rise=1
echo "cmr_low_v = $&low_v"
echo "cmr_high_v = $&high_v"
set wr_singlescale
set wr_vecnames
let input = v(in_source)
let output = v(out)
wrdata opamp_cmr.dat input output
.endc
.end
