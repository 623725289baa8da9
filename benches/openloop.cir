iguron op-amp open-loop gain in reset
.include spice/neuron.spice
.include benches/reset_loop.inc
vhold hold_level 0 0

vsup vdd 0 {vdd}
vvr vreset_source 0 0.6
rvr vreset_source vreset 1k

* dc servo: the loop stays closed at dc through the inductor, which loads
* out by more than 6 Tohm at 1 Hz; a resistor servo would load out or drop
* volts under the input pair's gate leakage
lservo sum servo 1t
cservo servo 0 1
vin inn servo dc 0 ac 1

.control
set num_threads=1
op
ac dec 10 0.1 100meg
meas ac gain_db find vdb(xdut.out) at=1
meas ac unity_hz when vdb(xdut.out)=0
echo "dc_gain_db = $&gain_db"
echo "unity_gain_hz = $&unity_hz"
.endc
.end
