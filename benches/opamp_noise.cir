iguron op-amp noise, unity-gain follower
.include spice/integrator.spice
.include build/xschem/bias.spice
.include build/xschem/comparator.spice
.include benches/opamp.inc

vsup vdd 0 {vdd}
vref ref_source 0 dc 0.6 ac 1
rref ref_source inp 1k

* follower: inn and sum on out, so that cint is shorted
xdut inp out out out trim4 trim3 trim2 trim1 trim0 cal nb vdd 0 integrator

* rppd check: the midpoint of a divider of two Rz segments against the same
* divider of plain resistors, set to the segments' value after the
* operating point
vcheck check_top 0 dc 0.1 ac 1
xrcheck1 check_top check_mid 0 rppd w=0.5u l=57.78u
xrcheck2 check_mid 0 0 rppd w=0.5u l=57.78u
vplain plain_top 0 dc 0.1 ac 1
rplain1 plain_top plain_mid 30k
rplain2 plain_mid 0 30k

.control
set num_threads=1
op
let segment = 0.05 / abs(i(vcheck))
echo "rppd_segment_ohm = $&segment"
alter rplain1 = $&segment
alter rplain2 = $&segment

* follower: output noise integrated from 1 Hz to 10 MHz. meas does not
* read noise plots, so each input-referred density has an analysis of its
* own at one frequency.
noise v(out) vref dec 20 1 10meg
let output_total = onoise_total * 1e6
echo "output_noise_uv = $&output_total"
noise v(out) vref lin 1 1k 1k
let density = inoise_spectrum * 1e9
echo "input_noise_1khz_nv = $&density"
noise v(out) vref lin 1 10k 10k
let density = inoise_spectrum * 1e9
echo "input_noise_10khz_nv = $&density"

* rppd against plain resistors at 100 kHz, above the flicker corner
noise v(check_mid) vcheck lin 1 100k 100k
let rppd_density = onoise_spectrum
set rppd_density = $&rppd_density
noise v(plain_mid) vplain lin 1 100k 100k
let ratio = $rppd_density / onoise_spectrum
echo "rppd_noise_ratio = $&ratio"
.endc
.end
