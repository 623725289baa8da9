iguron op-amp input offset, unity-gain follower
.include spice/integrator.spice
.include build/xschem/bias.spice
.include build/xschem/comparator.spice
.include benches/opamp.inc

vsup vdd 0 {vdd}
vref ref_source 0 0.6
rref ref_source inp 1k

* follower: inn and sum on out, so that cint is shorted
xdut inp out out out trim4 trim3 trim2 trim1 trim0 cal nb vdd 0 integrator

.control
set num_threads=1
dc vref 0.6 0.85 0.05
let reference = v(ref_source)
let offset = 1000 * (v(out) - v(ref_source))
let index = 0
while index < length(offset)
    let level = reference[index]
    let value = offset[index]
    echo "vref_v = $&level"
    echo "offset_mv = $&value"
    let index = index + 1
end
let average = mean(offset)
echo "offset_mean_mv = $&average"
.endc
.end
