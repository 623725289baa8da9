iguron charge per spike at a trim code set by the bench, weight-1 events every 4 us
.include spice/neuron.spice

* the column in reset at the given code with cal low, as in operation, and
* released at 20 us; every event is accepted and the count stops at the trip
.param code=15
vsup vdd 0 {vdd}
iib vdd ibias dc 100n
rib vdd ibias 1g
vvt vth_source 0 0.85
rvt vth_source vth 1k
vvr vreset_source 0 0.6
rvr vreset_source vreset 1k
vrst rst_source 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
rrst rst_source rst 1k
rcal cal 0 1k
vt4 trim4_source 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt3 trim3_source 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt2 trim2_source 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt1 trim1_source 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt0 trim0_source 0 {vdd * (code - 2 * floor(code / 2))}
rt4 trim4_source trim4 1k
rt3 trim3_source trim3 1k
rt2 trim2_source trim2 1k
rt1 trim1_source trim1 1k
rt0 trim0_source trim0 1k
racc vdd accept 1k
rleak leak 0 1k

xdut vdd 0 ibias vreset vth sum sum rst cal trim4 trim3 trim2 trim1 trim0 accept leak
+ exc_ev exc_w3 exc_w2 exc_w1 exc_w0 inh_ev inh_w3 inh_w2 inh_w1 inh_w0 fire vmem neuron_open

xfire fire_logic fire vdd 0 sg13g2_buf_1
cvmem vmem 0 2p

vexc exc_source 0 pulse(0 {vdd} 30u 5n 5n 1.5u 4u)
rexc exc_source exc_ev 1k
rew3 exc_w3 0 1k
rew2 exc_w2 0 1k
rew1 exc_w1 0 1k
rew0 vdd exc_w0 1k
rinh inh_ev 0 1k
riw3 inh_w3 0 1k
riw2 inh_w2 0 1k
riw1 inh_w1 0 1k
riw0 inh_w0 0 1k

* the run stops 6 us after the trip, with the last packet and the next behind it
bcount 0 count i = 1u * u(v(fire) - {vdd / 2})
ccount count 0 1p
rcount count 0 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save exc_ev fire rst vdd count vmem
stop when v(count) > 6
tran 100n 560u
let strobe = v(exc_ev)
let trip = v(fire)
let reset = v(rst)
let level = v(vmem)
let supply = v(vdd)
wrdata charge_code.dat strobe trip reset level supply
.endc
.end
