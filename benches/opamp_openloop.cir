iguron op-amp open-loop gain and phase, dc servo
.include spice/integrator.spice
.include build/xschem/bias.spice
.include build/xschem/comparator.spice
.include benches/opamp.inc

vsup vdd 0 {vdd}
vref ref_source 0 dc 0.6 ac 1
rref ref_source inp 1k

* dc servo: out drives inn at dc through the inductor, which loads out by
* more than 6 Tohm at 1 Hz. inn is joined to sum, so cint lies across the
* inductor inside the servo and loads out towards ac ground, as it loads out
* towards the virtual ground while the column integrates.
lservo out inn 1t
cservo inn 0 1
xdut inp inn inn out trim4 trim3 trim2 trim1 trim0 cal nb vdd 0 integrator

.control
set num_threads=1
op
ac dec 20 0.1 100meg
let gain_db = vdb(out)
let phase_deg = 180 / pi * cph(v(out))
meas ac dc_gain_db find gain_db at=1
meas ac gain_1khz_db find gain_db at=1k
meas ac unity_hz when gain_db=0
meas ac phase_at_unity find phase_deg when gain_db=0
echo "dc_gain_db = $&dc_gain_db"
echo "gain_1khz_db = $&gain_1khz_db"
echo "unity_gain_hz = $&unity_hz"
echo "phase_at_unity_deg = $&phase_at_unity"
set wr_singlescale
set wr_vecnames
wrdata opamp_openloop.dat gain_db phase_deg
.endc
.end
