* column held in reset at mid code, with the loads it sees in operation
iib vdd ibias dc 100n
rib vdd ibias 1g
vvt vth_source 0 0.85
rvt vth_source vth 1k

* logic through 1 kohm: rst and cal high, no events. The trim code is the
* voltage of node code (16 unless a deck sweeps vcode); between whole codes
* each bit is interpolated linearly, so that a dc sweep of the code moves in
* small steps and converges without gmin stepping at every code
rrst vdd rst 1k
vcal cal_source 0 {vdd}
rcal cal_source cal 1k
vcode code 0 16
.func bit(n, k) {floor(n / 2**k) - 2 * floor(n / 2**(k + 1))}
.func level(c, k) {(1 - c + floor(c)) * bit(floor(c), k) + (c - floor(c)) * bit(floor(c) + 1, k)}
bt4 trim4_source 0 v = {vdd} * level(v(code), 4)
bt3 trim3_source 0 v = {vdd} * level(v(code), 3)
bt2 trim2_source 0 v = {vdd} * level(v(code), 2)
bt1 trim1_source 0 v = {vdd} * level(v(code), 1)
bt0 trim0_source 0 v = {vdd} * level(v(code), 0)
rt4 trim4_source trim4 1k
rt3 trim3_source trim3 1k
rt2 trim2_source trim2 1k
rt1 trim1_source trim1 1k
rt0 trim0_source trim0 1k
* strobes, weights and accept sit at the deck's node hold_level times vdd:
* 0 for the synapses at rest, 1 for every bit of both ports held on sum
bheld held 0 v = v(vdd) * v(hold_level)
racc accept held 1k
rleak leak 0 1k
rexc exc_ev held 1k
rinh inh_ev held 1k
rew3 exc_w3 held 1k
rew2 exc_w2 held 1k
rew1 exc_w1 held 1k
rew0 exc_w0 held 1k
riw3 inh_w3 held 1k
riw2 inh_w2 held 1k
riw1 inh_w1 held 1k
riw0 inh_w0 held 1k

xdut vdd 0 ibias vreset vth inn sum rst cal trim4 trim3 trim2 trim1 trim0 accept leak
+ exc_ev exc_w3 exc_w2 exc_w1 exc_w0 inh_ev inh_w3 inh_w2 inh_w1 inh_w0 fire vmem neuron_open

* next stages: the controller's input buffer and the test pad
xfire fire_logic fire vdd 0 sg13g2_buf_1
cvmem vmem 0 2p
