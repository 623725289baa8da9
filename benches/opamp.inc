* integrator core as a plain op-amp: code 10000 with cal low, so that the
* half unit steers into lb as in operation
iib vdd ibias dc 100n
rib vdd ibias 1g
xbias ibias nb vreset vdd 0 bias
rcal cal 0 1k
rt4 vdd trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* next stages on out: the comparator on vth with the controller's input
* buffer, and the test pad behind the vmem resistor
vvt vth_source 0 0.85
rvt vth_source vth 1k
vvr vreset_source 0 0.6
rvr vreset_source vreset 1k
xcmp out vth vreset cal fire nb vdd 0 comparator
xfire fire_logic fire vdd 0 sg13g2_buf_1
xrvmem out vmem 0 rppd w=0.5u l=120u b=5
cvmem vmem 0 2p
