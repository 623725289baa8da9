iguron op-amp output swing, inverting gain of 10
.include spice/integrator.spice
.include build/xschem/bias.spice
.include build/xschem/comparator.spice
.include benches/opamp.inc

vsup vdd 0 {vdd}
vref ref_source 0 0.6
rref ref_source inp 1k
vin in_source 0 0.6
rin in_source in 1k

* gain of 10 from ten equal rppd units against one, about 1 Mohm each, so
* that the feedback draws at most about 60 nA from out against the 400 nA sink
xrin in inn 0 rppd w=0.5u l=200u b=9
xrf0 inn fb1 0 rppd w=0.5u l=200u b=9
xrf1 fb1 fb2 0 rppd w=0.5u l=200u b=9
xrf2 fb2 fb3 0 rppd w=0.5u l=200u b=9
xrf3 fb3 fb4 0 rppd w=0.5u l=200u b=9
xrf4 fb4 fb5 0 rppd w=0.5u l=200u b=9
xrf5 fb5 fb6 0 rppd w=0.5u l=200u b=9
xrf6 fb6 fb7 0 rppd w=0.5u l=200u b=9
xrf7 fb7 fb8 0 rppd w=0.5u l=200u b=9
xrf8 fb8 fb9 0 rppd w=0.5u l=200u b=9
xrf9 fb9 out 0 rppd w=0.5u l=200u b=9

* inn joined to sum, so that cint runs across the feedback resistors and
* carries no current at dc
xdut inp inn inn out trim4 trim3 trim2 trim1 trim0 cal nb vdd 0 integrator

* the swing is the range of out over which the gain stays within 1 % of
* its value at vref
.control
set num_threads=1
dc vin 0.5 0.7 0.0005
let gain = -deriv(v(out))
meas dc nominal find gain at=0.6
let ratio = gain / nominal
meas dc upper_input when ratio=0.99 cross=1
meas dc lower_input when ratio=0.99 cross=last
meas dc high_v find v(out) at=upper_input
meas dc low_v find v(out) at=lower_input
echo "gain_at_vref = $&nominal"
echo "swing_low_v = $&low_v"
echo "swing_high_v = $&high_v"
set wr_singlescale
set wr_vecnames
let input = v(in_source)
let output = v(out)
wrdata opamp_swing.dat input output gain
.endc
.end
