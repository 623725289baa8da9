iguron op-amp slew rate, unity-gain follower with a large step
.include spice/integrator.spice
.include build/xschem/bias.spice
.include build/xschem/comparator.spice
.include benches/opamp.inc

vsup vdd 0 {vdd}
vin in_source 0 pwl(0 0.35 10u 0.35 10.005u 0.95 40u 0.95 40.005u 0.35)
rin in_source inp 1k

* follower: inn and sum on out, so that cint is shorted
xdut inp out out out trim4 trim3 trim2 trim1 trim0 cal nb vdd 0 integrator

* slope between 20 % and 80 % of the step
.control
set num_threads=1
tran 5n 70u
let bottom = vecmin(v(in_source))
let step = vecmax(v(in_source)) - bottom
let lower = bottom + 0.2 * step
let upper = bottom + 0.8 * step
meas tran rise_lower when v(out)=lower rise=1
meas tran rise_upper when v(out)=upper rise=1
meas tran fall_upper when v(out)=upper fall=1
meas tran fall_lower when v(out)=lower fall=1
let up = 0.6 * step / (rise_upper - rise_lower) / 1e6
let down = 0.6 * step / (fall_lower - fall_upper) / 1e6
echo "slew_up_v_per_us = $&up"
echo "slew_down_v_per_us = $&down"
.endc
.end
