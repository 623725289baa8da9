iguron integrator core open-loop gain, bias block and comparator input as loads
.include build/xschem/bias.spice
.include build/xschem/comparator.spice

vsup vdd 0 {vdd}
iib vdd ibias dc 100n
rib vdd ibias 1g
xbias ibias nb vreset vdd 0 bias

vvr vreset_source 0 0.6
rvr vreset_source vreset 1k
vvt vth_source 0 0.85
rvt vth_source vth 1k

* calibrating state at mid code: cal and trim4 high, the other bits low
vcal cal_source 0 {vdd}
rcal cal_source cal 1k
rt4 cal_source trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

xint vreset inn sum out trim4 trim3 trim2 trim1 trim0 cal nb vdd 0 integrator

* next stages: the comparator, switched to vreset, and its output buffer
xcmp out vth vreset cal fire nb vdd 0 comparator
xfire fire_logic fire vdd 0 sg13g2_buf_1

* dc servo: out drives inn at dc through the inductor, which loads out by
* more than 6 Tohm at 1 Hz; cint goes from out to the servo's ac ground, as
* it goes to the virtual ground while the column integrates
lservo out servo 1t
cservo servo 0 1
vsum sum servo dc 0
vin inn servo dc 0 ac 1

.control
set num_threads=1
op
ac dec 10 0.1 100meg
meas ac gain_db find vdb(out) at=1
meas ac unity_hz when vdb(out)=0
echo "dc_gain_db = $&gain_db"
echo "unity_gain_hz = $&unity_hz"
.endc
.end
