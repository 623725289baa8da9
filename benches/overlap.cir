iguron weight-1 packet beside a weight-15 strobe on the other port
.include spice/neuron.spice
.include benches/integrate.inc

vsup vdd 0 {vdd}

* One window every 10 us, each read 0.5 us before the next one starts:
*  10 us  no event (drift of the integrator over one window)
*  20 us  excitatory weight 1 alone, 1.5 us strobe
*  30 us  inhibitory weight 15 alone, 3 us strobe
*  40 us  both: inhibitory 40-43 us, excitatory 41.5-43 us, so the
*         inhibitory strobe falls 1.5 us after the excitatory one rises,
*         the closest spacing that the port table allows
*  50 us  inhibitory weight 15 alone, 1.55 us strobe
*  60 us  both: inhibitory 60-61.55 us, excitatory 61.5-63 us, so the
*         inhibitory strobe falls 50 ns after the excitatory one rises
* Each lone window has the same strobe length as its part of the pair, so
* the pair differs from the sum of the lone packets only by the overlap.
vexc exc_source 0 pwl(0 0 20u 0 20.005u {vdd} 21.5u {vdd} 21.505u 0
+ 41.5u 0 41.505u {vdd} 43u {vdd} 43.005u 0 61.5u 0 61.505u {vdd} 63u {vdd} 63.005u 0)
rexc exc_source exc_ev 1k
vinh inh_source 0 pwl(0 0 30u 0 30.005u {vdd} 33u {vdd} 33.005u 0
+ 40u 0 40.005u {vdd} 43u {vdd} 43.005u 0 50u 0 50.005u {vdd} 51.55u {vdd} 51.555u 0
+ 60u 0 60.005u {vdd} 61.55u {vdd} 61.555u 0)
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
tran 5n 70u
let out = v(xdut.out)
meas tran level0 find out at=9.5u
meas tran level1 find out at=19.5u
meas tran level2 find out at=29.5u
meas tran level3 find out at=39.5u
meas tran level4 find out at=49.5u
meas tran level5 find out at=59.5u
meas tran level6 find out at=69.5u
* change in each window less the drift of an empty window
let drift = level1 - level0
let lone = level2 - level1 - drift
let inhibitory = level3 - level2 - drift
let pair = level4 - level3 - drift
let inhibitory_short = level5 - level4 - drift
let pair_early = level6 - level5 - drift
let drift_uv = 1e6 * drift
let packet_mv = 1000 * lone
let signed_error_pct = 100 * (pair - inhibitory - lone) / lone
let packet_error_pct = abs(signed_error_pct)
let early_error_pct = 100 * (pair_early - inhibitory_short - lone) / lone
echo "drift_uv = $&drift_uv"
echo "packet_mv = $&packet_mv"
echo "packet_error_pct = $&packet_error_pct"
echo "signed_error_pct = $&signed_error_pct"
echo "early_error_pct = $&early_error_pct"
.endc
.end
