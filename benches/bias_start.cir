iguron bias start-up from ibias and its response to a step of ibias
.include build/xschem/bias.spice
.include spice/integrator.spice
.include build/xschem/comparator.spice

* vdd and the references rise together in 10 us and ibias follows at 20 us,
* with only the 1 gohm of rib on the pin before. At 150 us ibias steps up by
* 10 %. Starting from 0 V everywhere avoids an operating point with no bias
* current, which at slow_cold failed in gmin and source stepping.
vsup vdd 0 pwl(0 0 10u {vdd})
vvr vreset_source 0 pwl(0 0 10u 0.6)
rvr vreset_source vreset 1k
vvt vth_source 0 pwl(0 0 10u 0.85)
rvt vth_source vth 1k
iib vdd ibias pwl(0 0 20u 0 21u 100n 150u 100n 150.1u 110n)
rib vdd ibias 1g
xbias ibias nb vreset vdd 0 bias

* the loads on nb: the integrator core as a follower at mid code in
* calibration, and the comparator on vreset with the controller's input
vcal cal_source 0 pwl(0 0 10u {vdd})
rcal cal_source cal 1k
rt4 cal_source trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k
xint vreset out out out trim4 trim3 trim2 trim1 trim0 cal nb vdd 0 integrator
xcmp out vth vreset cal fire nb vdd 0 comparator
xfire fire_logic fire vdd 0 sg13g2_inv_1

.control
set num_threads=1
save nb ibias
tran 20n 250u 0 200n
set wr_singlescale
set wr_vecnames
let nb = v(nb)
let pin = v(ibias)
wrdata bias_start.dat nb pin
.endc
.end
