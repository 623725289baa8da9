iguron charge of single events of weight 1, 2, 4, 8 and 15 on each port
.include spice/neuron.spice
.include benches/integrate.inc

vsup vdd 0 {vdd}

* One window every 10 us from 20 us, each strobe rising 1 us into its window
* and lasting 1.5 us, the shortest that the port table allows:
*  window 0        no event
*  windows 1 to 5  excitatory weights 1, 2, 4, 8, 15
*  window 6        no event
*  windows 7 to 11 inhibitory weights 1, 2, 4, 8, 15
*  window 12       no event
vexc exc_source 0 pwl(0 0 31u 0 31.005u {vdd} 32.5u {vdd} 32.505u 0
+ 41u 0 41.005u {vdd} 42.5u {vdd} 42.505u 0 51u 0 51.005u {vdd} 52.5u {vdd} 52.505u 0
+ 61u 0 61.005u {vdd} 62.5u {vdd} 62.505u 0 71u 0 71.005u {vdd} 72.5u {vdd} 72.505u 0)
rexc exc_source exc_ev 1k
vinh inh_source 0 pwl(0 0 91u 0 91.005u {vdd} 92.5u {vdd} 92.505u 0
+ 101u 0 101.005u {vdd} 102.5u {vdd} 102.505u 0 111u 0 111.005u {vdd} 112.5u {vdd} 112.505u 0
+ 121u 0 121.005u {vdd} 122.5u {vdd} 122.505u 0 131u 0 131.005u {vdd} 132.5u {vdd} 132.505u 0)
rinh inh_source inh_ev 1k

* weights change at the window starts, 1 us before their strobes
vew0 ew0 0 pwl(0 0 30u 0 30.005u {vdd} 40u {vdd} 40.005u 0 70u 0 70.005u {vdd} 80u {vdd} 80.005u 0)
vew1 ew1 0 pwl(0 0 40u 0 40.005u {vdd} 50u {vdd} 50.005u 0 70u 0 70.005u {vdd} 80u {vdd} 80.005u 0)
vew2 ew2 0 pwl(0 0 50u 0 50.005u {vdd} 60u {vdd} 60.005u 0 70u 0 70.005u {vdd} 80u {vdd} 80.005u 0)
vew3 ew3 0 pwl(0 0 60u 0 60.005u {vdd} 80u {vdd} 80.005u 0)
rew0 ew0 exc_w0 1k
rew1 ew1 exc_w1 1k
rew2 ew2 exc_w2 1k
rew3 ew3 exc_w3 1k
viw0 iw0 0 pwl(0 0 90u 0 90.005u {vdd} 100u {vdd} 100.005u 0 130u 0 130.005u {vdd} 140u {vdd} 140.005u 0)
viw1 iw1 0 pwl(0 0 100u 0 100.005u {vdd} 110u {vdd} 110.005u 0 130u 0 130.005u {vdd} 140u {vdd} 140.005u 0)
viw2 iw2 0 pwl(0 0 110u 0 110.005u {vdd} 120u {vdd} 120.005u 0 130u 0 130.005u {vdd} 140u {vdd} 140.005u 0)
viw3 iw3 0 pwl(0 0 120u 0 120.005u {vdd} 140u {vdd} 140.005u 0)
riw0 iw0 inh_w0 1k
riw1 iw1 inh_w1 1k
riw2 iw2 inh_w2 1k
riw3 iw3 inh_w3 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.out
tran 5n 151u 0 100n
let out = v(xdut.out)
wrdata packet.dat out
.endc
.end
