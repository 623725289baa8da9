iguron weight-1 packet beside a falling weight-15 strobe on the other port
.include spice/neuron.spice
.include benches/integrate.inc

vsup vdd 0 {vdd}

* 10 us: excitatory weight 1 alone; 20 us: inhibitory weight 15 alone;
* 30 us: inhibitory 15 falls 1.5 us after an excitatory 1 rises (closest legal);
* 40 us: the same with the inhibitory strobe falling 50 ns after the rise
vexc exc_source 0 pwl(0 0 10u 0 10.005u {vdd} 11.5u {vdd} 11.505u 0
+ 31.5u 0 31.505u {vdd} 33u {vdd} 33.005u 0 41.5u 0 41.505u {vdd} 43u {vdd} 43.005u 0)
rexc exc_source exc_ev 1k
vinh inh_source 0 pwl(0 0 20u 0 20.005u {vdd} 21.5u {vdd} 21.505u 0
+ 30u 0 30.005u {vdd} 33u {vdd} 33.005u 0 40u 0 40.005u {vdd} 41.55u {vdd} 41.555u 0)
rinh inh_source inh_ev 1k
rew3 exc_w3 0 1k
rew2 exc_w2 0 1k
rew1 exc_w1 0 1k
rew0 vdd exc_w0 1k
riw3 vdd inh_w3 1k
riw2 vdd inh_w2 1k
riw1 vdd inh_w1 1k
riw0 vdd inh_w0 1k

.control
set num_threads=1
tran 5n 50u
let out = v(xdut.out)
meas tran level0 find out at=9.5u
meas tran level1 find out at=19.5u
meas tran level2 find out at=29.5u
meas tran level3 find out at=39.5u
meas tran level4 find out at=49.5u
let lone = level1 - level0
let inhibitory = level2 - level1
let legal = level3 - level2 - inhibitory
let early = level4 - level3 - inhibitory
let packet_mv = 1000 * lone
let signed_error_pct = 100 * (legal / lone - 1)
let packet_error_pct = abs(signed_error_pct)
let early_error_pct = 100 * (early / lone - 1)
echo "packet_mv = $&packet_mv"
echo "packet_error_pct = $&packet_error_pct"
echo "signed_error_pct = $&signed_error_pct"
echo "early_error_pct = $&early_error_pct"
.endc
.end
