* column released from reset at 5 us and left integrating, code 10000,
* every event accepted; the deck drives the strobes and weights
iib vdd ibias dc 100n
rib vdd ibias 1g
vvt vth_source 0 0.85
rvt vth_source vth 1k
vvr vreset_source 0 0.6
rvr vreset_source vreset 1k
vrst rst_source 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
rrst rst_source rst 1k
rcal cal 0 1k
rt4 vdd trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k
racc vdd accept 1k
rleak leak 0 1k

xdut vdd 0 ibias vreset vth sum sum rst cal trim4 trim3 trim2 trim1 trim0 accept leak
+ exc_ev exc_w3 exc_w2 exc_w1 exc_w0 inh_ev inh_w3 inh_w2 inh_w1 inh_w0 fire vmem neuron_open

xfire fire_logic fire vdd 0 sg13g2_buf_1
cvmem vmem 0 2p
