iguron comparator alone on a slow crossing of vth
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
rcal cal 0 1k

* in rises 6 mV through vth at 5 mV/ms and falls back
vin in_source 0 pwl(0 0.847 0.1m 0.847 1.3m 0.853 2.5m 0.847)
rin in_source in 1k

xcmp in vth vreset cal fire nb vdd 0 comparator

* next stage: the controller's input inverter
xfire fire_logic fire vdd 0 sg13g2_inv_1

.control
set num_threads=1
save in vth fire
tran 1u 2.5m 0 2u
set wr_singlescale
set wr_vecnames
let input = v(in) - v(vth)
wrdata slow_crossing.dat input fire
.endc
.end
